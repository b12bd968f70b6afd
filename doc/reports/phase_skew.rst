======================
Gate Driver Phase Skew
======================

1 Design
========

gate_driver makes en through an always-on pass gate and two inverters, and en_b through three inverters, so that both phases leave through output stages of the same size. The pass gate stands in for the first inverter's delay. The sizes in the following table were chosen on the schematic with the tg_switch schematic of the first sizes (nfet 160/0.25, pfet 250/0.25, half-size dummies) as load, and are held in ``cells/sizes.txt``.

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

The figures below were made by ``make skew`` (``tclsh bin/ossamux skew``) on 2026-12-25, after ``signoff extract`` had written the extracted netlists with "rc" parasitics, with the switch of the sizing sweep (nfet 180/0.25, pfet 190/0.25, half-size dummies, Switch Sizing, section 4). The output is ``build/skew/phase_skew.txt``. sel has a 200 ps edge, in is held at 0.9 V and out carries 1 pF. The corners are tt (27 C) and ss_cold (ss, 27 C, the kit's high resistance and capacitance parameter files).

3 Driver outputs
================

The following table gives the delays from sel to the driver outputs of the extracted gate_driver, loaded by the tg_switch schematic.

======== ======== ========= ========= ========= ============= ==============
Corner   sel      en (ps)   en_b (ps) Skew (ps) en 10-90 (ps) en_b 10-90 (ps)
======== ======== ========= ========= ========= ============= ==============
tt       rising   263.1     281.9     -18.8     173.3         107.1
tt       falling  268.2     296.6     -28.4     115.1         157.9
ss_cold  rising   294.4     315.0     -20.6     186.4         114.8
ss_cold  falling  299.1     332.2     -33.0     123.3         171.1
======== ======== ========= ========= ========= ============= ==============

4 Gates of the switch
=====================

The following table gives the delays from sel to the gate of every switch device in the extracted mux_channel, where the wiring lies between the driver and each gate. Each group shows the least, mean and greatest delay over its fingers. The skews are taken between the group means, main nfet less main pfet, main nfet less nfet dummy, and main pfet less pfet dummy.

======== ======== ============= ============= ============= ============= ======= ========= =========
Corner   sel      main nfet     nfet dummy    main pfet     pfet dummy    n - p   n - dummy p - dummy
======== ======== ============= ============= ============= ============= ======= ========= =========
tt       rising   276/276/281   294/295/299   294/294/299   274/274/279   -18.0   -18.4     20.0
tt       falling  281/282/286   312/312/317   312/312/317   279/280/284   -30.3   -30.9     32.1
ss_cold  rising   308/309/314   328/329/333   328/328/333   307/307/312   -19.5   -19.8     21.4
ss_cold  falling  313/313/318   349/350/354   349/349/354   311/311/316   -36.2   -36.7     37.9
======== ======== ============= ============= ============= ============= ======= ========= =========

The worst skew is 37.9 ps, against the budget of 150 ps. At turn-off (sel falling) the main nfet opens 30 ps (tt) and 36 ps (ss_cold) before the main pfet, as the budget asks. Because each dummy shares its phase with the opposite main device, the pfet dummy turns on together with the main nfet, about 32 to 38 ps before the main pfet opens. The pedestal study of the architecture stayed within 1.5 mV for skews of -300 to +300 ps, so this skew is not expected to matter, but the pedestal row at tt is not built yet.

5 Checks of the measurement
===========================

At tt the bench runs each deck a second time, writes the waveforms, and finds the 50 % crossings in Tcl instead of with ``.meas``. Every delay agreed within 0.01 ps against a 2 ps tolerance, which would catch a factor of 2 or an edge taken from the wrong sel transition. The bench also fails any delay outside 0 to 2 ns. As a hand estimate, the en output stage (24 um pfet, about 300 Ohm) driving about 0.8 pF of switch gate gives 0.69 RC of about 170 ps, which with the two earlier stages fits the 268 ps seen with the first sizes (263 to 268 ps with the present ones).
