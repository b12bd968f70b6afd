======================
Gate Driver Phase Skew
======================

1 Design
========

gate_driver makes en through an always-on pass gate and two inverters, and en_b through three inverters, so that both gate phases leave through output stages of the same size. The pass gate stands in for the first inverter's delay. Each body phase is the opposite gate phase through one more inverter, so ben follows en and ben_b follows en_b one stage later at both edges. At turn-on the main devices turn on before the bodies are tied to in, and at turn-off they turn off before the bodies return to the rails. plain_driver is the same circuit without the body stage, and it is the driver that the layout draws today. The sizes in the following table are held in ``cells/sizes.txt``.

========== ============== ============== ======= =======
Stage      nfet W (um)    pfet W (um)    Fingers L (um)
========== ============== ============== ======= =======
first      0.65           1.3            1       0.15
pass       0.65           1.3            1       0.15
mid        3              6              2       0.15
out        12             24             6       0.15
body       0.65           1.3            1       0.15
========== ============== ============== ======= =======

The ben_b trail is the delay of the body stage less the time by which en_b lags en, because ben_b is made from en. The trail rule is therefore tighter than the skew budget on the side where en switches first, and any change that lets en_b lag further eats into it.

The first sizes were chosen with the plain switch of the first sizes (nfet 160/0.25, pfet 250/0.25) as load. The comparison was run again with the bulk-switched tg_switch schematic as load, with the half-size dummies and the pfet side ratio of 0.5 that stood before the release-offset study, and is given in the following table. Each variant is a copy of ``cells/sizes.txt`` with the rows of its name changed, placed as ``build/skew_variants/NAME/sizes.txt``, written out by ``tclsh bin/ossamux netlist build/skew_variants/NAME/sizes.txt build/skew_variants/NAME/cells`` and run by ``tclsh benches/phase_skew.tcl -driver build/skew_variants/NAME/cells/gate_driver.spice -load build/skew_variants/NAME/cells/tg_switch.spice -out build/skew_variants/NAME/skew``. The skew is en less en_b at the 50 % points, so a negative figure means that en switches first. The slowest edge is the longest 10 to 90 % time of en and en_b at ss_cold, and the least trail is taken over both body phases, both edges and the corners tt, ss_cold and ss_hot.

===================== ================== ================== ============ =============
Variant               tt on / off (ps)   ss_cold on / off   ss_cold      Least body
                                         (ps)               slowest edge trail (ps)
===================== ================== ================== ============ =============
kept                  -12.6 / -22.9      -15.0 / -25.3      84.9 ps      21.4
out 8/16, 4 fingers   -5.3 / -28.1       -6.3 / -31.4       114.3 ps     21.1
out 16/32, 8 fingers  -17.3 / -18.9      -20.8 / -20.4      73.2 ps      23.4
pass 1/2              -29.4 / -38.5      -34.7 / -44.5      84.5 ps      7.0
===================== ================== ================== ============ =============

Every variant meets the 150 ps budget and keeps both body phases trailing. The wider pass gate speeds en and cuts the ben_b trail to 7 ps, which shows the dependence described above. The wider output stage gains 2 ps of trail for a third more gate width in the output stages, so the kept sizes stand.

2 Run
=====

The figures in sections 3 to 5 were made by ``make skew`` (``tclsh bin/ossamux skew``) on 2026-12-25, after ``make netlists gds extract`` had written the schematic netlists and, through ``signoff extract``, the extracted plain_driver and plain_channel with "rc" parasitics. The output is ``build/skew/phase_skew.txt``. sel has a 200 ps edge, in is held at 0.9 V and out carries 1 pF. The corners are tt (27 C), ss_cold (ss, 27 C, the kit's high resistance and capacitance parameter files) and, for the schematic only, ss_hot (ss, 85 C, high resistance and capacitance).

Only the plain gate is drawn, so the bulk-switched gate is run on its schematic and the plain gate on its extracted layout. The view behind each section is given in the following table.

======= ============================== =============================== ===================================
Section Driver                         Load                            View
======= ============================== =============================== ===================================
3       gate_driver                    tg_switch (nfet 80/0.25,        schematic, both
                                       pfet 125/0.25, half-size
                                       dummies)
4       plain_driver                   plain_switch (nfet 180/0.25,    driver extracted, load schematic
                                       pfet 190/0.25, half-size
                                       dummies)
5       plain_channel                  inside the channel              extracted
======= ============================== =============================== ===================================

3 Bulk-switched driver, schematic
=================================

The following table gives the delays from sel to the four outputs of the gate_driver schematic loaded by the tg_switch schematic with the dummies and equal pfet strips that the release-offset study set (Bulk Switching, section 4), from ``make skew``, with the skew of the gate phases and the trail of each body phase behind its gate phase. A positive trail means that the body phase crosses 50 % after its gate phase.

======== ======== ========= ========= ========= ========= ========= ============ ==============
Corner   sel      en (ps)   en_b (ps) Skew (ps) ben (ps)  ben_b     ben after    ben_b after
                                                          (ps)      en (ps)      en_b (ps)
======== ======== ========= ========= ========= ========= ========= ============ ==============
tt       rising   185.5     198.3     -12.8     262.8     232.7     77.3         34.4
tt       falling  194.7     217.3     -22.5     262.9     238.0     68.2         20.7
ss_cold  rising   207.8     223.1     -15.3     297.6     263.3     89.7         40.2
ss_cold  falling  218.8     243.6     -24.9     296.9     268.7     78.1         25.0
ss_hot   rising   205.9     231.2     -25.3     303.9     265.2     98.0         34.0
ss_hot   falling  220.4     243.9     -23.5     301.3     270.9     81.0         27.0
======== ======== ========= ========= ========= ========= ========= ============ ==============

The 10 to 90 % times of the same outputs are given in the following table.

======== ======== ========= ========= ========= =========
Corner   sel      en (ps)   en_b (ps) ben (ps)  ben_b (ps)
======== ======== ========= ========= ========= =========
tt       rising   75.9      53.0      81.0      59.8
tt       falling  54.5      63.1      66.7      72.4
ss_cold  rising   82.8      57.3      90.0      68.6
ss_cold  falling  59.3      70.0      75.7      81.0
ss_hot   rising   91.3      62.8      90.5      76.9
ss_hot   falling  66.3      73.5      84.0      81.6
======== ======== ========= ========= ========= =========

The worst skew is 25.3 ps, and en leads en_b at turn-off at every corner. The least trail is 20.7 ps, for ben_b at tt with sel falling, where en_b lags en by 22.5 ps.

These runs hold no wiring. On the plain gate the extracted driver lags en_b behind en by 7 to 9 ps more than its schematic, and the switch gates of the extracted channel by 9 to 12 ps more, at turn-off (``tclsh benches/phase_skew.tcl -plain-driver build/cells/plain_driver.spice -out build/skew_try/plain_schematic`` gave -10.6 / -21.0 ps at tt and -11.9 / -24.3 ps at ss_cold, against sections 4 and 5). If the drawn bulk-switched channel adds as much, the ben_b trail falls to about 12 ps at tt and 14 ps at ss_cold. The trail must then be measured at the body-switch gates against the main gates, as section 5 does for the skew.

4 Plain driver, extracted
=========================

The following table gives the delays from sel to the outputs of the extracted plain_driver, loaded by the plain_switch schematic.

======== ======== ========= ========= ========= ============= ==============
Corner   sel      en (ps)   en_b (ps) Skew (ps) en 10-90 (ps) en_b 10-90 (ps)
======== ======== ========= ========= ========= ============= ==============
tt       rising   263.1     281.9     -18.8     173.3         107.1
tt       falling  268.2     296.6     -28.4     115.1         157.9
ss_cold  rising   294.4     315.0     -20.6     186.4         114.8
ss_cold  falling  299.1     332.2     -33.0     123.3         171.1
======== ======== ========= ========= ========= ============= ==============

5 Gates of the plain switch, extracted
======================================

The following table gives the delays from sel to the gate of every switch device in the extracted plain_channel, where the wiring lies between the driver and each gate. Each group shows the least, mean and greatest delay over its fingers. The skews are taken between the group means, main nfet less main pfet, main nfet less nfet dummy, and main pfet less pfet dummy.

======== ======== ============= ============= ============= ============= ======= ========= =========
Corner   sel      main nfet     nfet dummy    main pfet     pfet dummy    n - p   n - dummy p - dummy
======== ======== ============= ============= ============= ============= ======= ========= =========
tt       rising   276/276/281   294/295/299   294/294/299   274/274/279   -18.1   -18.5     20.1
tt       falling  281/282/286   312/312/317   312/312/317   279/280/284   -30.3   -30.9     32.1
ss_cold  rising   308/309/314   328/329/333   328/328/333   307/307/312   -19.6   -19.9     21.5
ss_cold  falling  313/313/318   349/350/354   349/349/354   311/311/316   -36.1   -36.7     37.9
======== ======== ============= ============= ============= ============= ======= ========= =========

The worst skew of the whole run is 37.9 ps (main pfet less pfet dummy at ss_cold, sel falling), against the budget of 150 ps. At turn-off (sel falling) the main nfet opens 30 ps (tt) and 36 ps (ss_cold) before the main pfet, as the budget asks. Because each dummy shares its phase with the opposite main device, the pfet dummy turns on together with the main nfet, about 32 to 38 ps before the main pfet opens. The pedestal study of the architecture stayed within 1.5 mV for skews of -300 to +300 ps, so this skew is not expected to matter, but the pedestal row at tt is not built yet.

6 Checks of the measurement
===========================

At tt the run simulates each of the three testbenches a second time, writes the waveforms, and finds the 50 % crossings in Tcl instead of with ``.meas``. Every delay, skew and trail agreed within 0.01 ps against a 2 ps tolerance, which would catch a factor of 2 or an edge taken from the wrong sel transition. The run also fails any delay outside 0 to 2 ns, any trail of 0 ps or less, and any netlist whose driver or switch ports differ in name or order from those the testbench connects.

A deliberately broken driver confirms that the trail rule fails the run. ``build/skew_try/leading/gate_driver.spice`` is a copy of the gate_driver schematic whose ben_b inverter takes its input from the pass node instead of en. With it, ``tclsh bin/ossamux skew -driver build/skew_try/leading/gate_driver.spice -out build/skew_try/leading/out`` failed with ben_b leading en_b by 55 to 96 ps at every corner and edge.

As a hand estimate, the en output stage of the plain driver (24 um pfet, about 300 Ohm) driving about 0.8 pF of switch gate gives 0.69 RC of about 170 ps, which with the two earlier stages fits the 263 to 268 ps of section 4.
