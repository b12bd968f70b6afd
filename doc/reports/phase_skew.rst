======================
Gate Driver Phase Skew
======================

1 Design
========

gate_driver makes en through an always-on pass gate and two inverters, and en_b through three inverters, so that both phases leave through output stages of the same size. The pass gate stands in for the first inverter's delay. The sizes in the following table were chosen on the schematic with the tg_switch schematic as load, and are held in ``cells/sizes.txt``.

========== ============== ============== ======= =======
Stage      nfet W (um)    pfet W (um)    Fingers L (um)
========== ============== ============== ======= =======
first      0.65           1.3            1       0.15
pass       0.65           1.3            1       0.15
mid        3              6              2       0.15
out        12             24             6       0.15
========== ============== ============== ======= =======

The choice rests on the schematic runs in the following table (``tclsh benches/phase_skew.tcl -driver NETLIST`` on netlists written by ``bin/ossamux netlist`` from edited copies of the sizes file). The skew is en less en_b at the 50 % points, so a negative figure means that en switches first.

===================== ========================= ========================= ====================
Variant               tt on / off (ps)          ss_cold on / off (ps)     ss_cold slowest edge
===================== ========================= ========================= ====================
kept                  -10.4 / -28.2             -11.7 / -32.4             152 ps
out 8/16, 4 fingers   +1.9 / -38.1              +2.7 / -44.2              218 ps
out 16/32, 8 fingers  -18.0 / -21.7             -20.6 / -24.6             122 ps
pass 1/2              -27.5 / -44.1             -31.9 / -52.1             151 ps
===================== ========================= ========================= ====================

2 Run
=====

The figures below were made by ``make skew`` (``tclsh bin/ossamux skew``) on 2026-12-25, after ``signoff extract`` had written the extracted netlists with "rc" parasitics. The output is ``build/skew/phase_skew.txt``. sel has a 200 ps edge, in is held at 0.9 V and out carries 1 pF. The corners are tt (27 C) and ss_cold (ss, 27 C, the kit's high resistance and capacitance parameter files).

3 Driver outputs
================

The following table gives the delays from sel to the driver outputs of the extracted gate_driver, loaded by the tg_switch schematic.

======== ======== ========= ========= ========= ============= ==============
Corner   sel      en (ps)   en_b (ps) Skew (ps) en 10-90 (ps) en_b 10-90 (ps)
======== ======== ========= ========= ========= ============= ==============
tt       rising   268.0     286.7     -18.7     172.9         122.8
tt       falling  268.1     304.9     -36.7     115.4         175.4
ss_cold  rising   299.5     320.4     -20.9     186.2         131.1
ss_cold  falling  299.2     341.2     -42.1     123.6         190.3
======== ======== ========= ========= ========= ============= ==============

4 Gates of the switch
=====================

The following table gives the delays from sel to the gate of every switch device in the extracted mux_channel, where the wiring lies between the driver and each gate. Each group shows the least, mean and greatest delay over its fingers. The skews are taken between the group means, main nfet less main pfet, main nfet less nfet dummy, and main pfet less pfet dummy.

======== ======== ============= ============= ============= ============= ======= ========= =========
Corner   sel      main nfet     nfet dummy    main pfet     pfet dummy    n - p   n - dummy p - dummy
======== ======== ============= ============= ============= ============= ======= ========= =========
tt       rising   282/282/287   302/302/307   301/302/302   281/281/286   -19.2   -19.5     20.7
tt       falling  282/282/287   323/324/329   323/323/323   281/281/286   -40.6   -41.2     41.9
ss_cold  rising   315/315/320   336/337/342   336/336/337   313/314/318   -21.1   -21.4     22.6
ss_cold  falling  314/314/319   361/362/367   361/361/362   312/313/318   -47.3   -47.9     48.6
======== ======== ============= ============= ============= ============= ======= ========= =========

The worst skew is 48.6 ps, against the budget of 150 ps. At turn-off (sel falling) the main nfet opens 41 ps (tt) and 47 ps (ss_cold) before the main pfet, as the budget asks. Because each dummy shares its phase with the opposite main device, the pfet dummy turns on together with the main nfet, about 42 to 49 ps before the main pfet opens. The pedestal study of the architecture stayed within 1.5 mV for skews of -300 to +300 ps, so this skew is not expected to matter, but the pedestal row at tt is not built yet.

5 Checks of the measurement
===========================

At tt the bench runs each deck a second time, writes the waveforms, and finds the 50 % crossings in Tcl instead of with ``.meas``. Every delay agreed within 0.01 ps against a 2 ps tolerance, which would catch a factor of 2 or an edge taken from the wrong sel transition. The bench also fails any delay outside 0 to 2 ns. As a hand estimate, the en output stage (24 um pfet, about 300 Ohm) driving about 0.8 pF of switch gate gives 0.69 RC of about 170 ps, which with the two earlier stages fits the 268 ps seen.
