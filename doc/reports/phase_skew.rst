======================
Gate Driver Phase Skew
======================

1 Design
========

gate_driver makes en through an always-on pass gate and two inverters, and en_b through three inverters, so that both gate phases leave through output stages of the same size. The pass gate stands in for the first inverter's delay. Each body phase is the opposite gate phase through one more inverter, so ben follows en and ben_b follows en_b one stage later at both edges. At turn-on the main devices turn on before the bodies are tied to in, and at turn-off they turn off before the bodies return to the rails. plain_driver is the same circuit without the body stage. It is kept as a schematic for the plain gate's comparison runs and is no longer drawn. The sizes in the following table are held in ``cells/sizes.txt``.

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

The figures in sections 3 to 5 were made by ``make skew`` (``tclsh bin/ossamux skew``) on 2026-12-26, after ``make netlists gds extract`` had written the schematic netlists and, through ``signoff extract``, the extracted gate_driver and mux_channel with "rc" parasitics. The output is ``build/skew/phase_skew.txt``. sel has a 200 ps edge, in is held at 0.9 V and out carries 1 pF. The corners are the four sign-off corners: tt (27 C), ss_hot (ss, 85 C, the kit's high resistance and capacitance parameter files), ss_cold (ss, 27 C, high resistance and capacitance) and ff_hot (ff, 85 C, low resistance and capacitance). Every deck is solved with ``.options klu``.

The view behind each section is given in the following table.

======= ============================== =============================== ===================================
Section Driver                         Load                            View
======= ============================== =============================== ===================================
3       gate_driver                    tg_switch (nfet 80/0.25,        schematic, both
                                       pfet 125/0.25, dummies of
                                       0.45)
4       gate_driver                    tg_switch                       driver extracted, load schematic
5       mux_channel                    inside the channel              extracted
======= ============================== =============================== ===================================

3 Bulk-switched driver, schematic
=================================

The following table gives the delays from sel to the four outputs of the gate_driver schematic loaded by the tg_switch schematic, with the skew of the gate phases and the trail of each body phase behind its gate phase. A positive trail means that the body phase crosses 50 % after its gate phase.

======== ======== ========= ========= ========= ========= ========= ============ ==============
Corner   sel      en (ps)   en_b (ps) Skew (ps) ben (ps)  ben_b     ben after    ben_b after
                                                          (ps)      en (ps)      en_b (ps)
======== ======== ========= ========= ========= ========= ========= ============ ==============
tt       rising   185.5     198.3     -12.8     262.8     232.7     77.3         34.4
tt       falling  194.7     217.3     -22.5     262.9     238.0     68.2         20.7
ss_hot   rising   205.9     231.2     -25.3     303.9     265.2     98.0         34.0
ss_hot   falling  220.4     243.9     -23.5     301.3     270.9     81.0         27.0
ss_cold  rising   207.8     223.1     -15.3     297.6     263.3     89.7         40.2
ss_cold  falling  218.8     243.6     -24.9     296.9     268.7     78.1         25.0
ff_hot   rising   164.8     184.0     -19.2     241.4     206.9     76.6         22.9
ff_hot   falling  176.0     197.4     -21.4     239.2     215.8     63.2         18.4
======== ======== ========= ========= ========= ========= ========= ============ ==============

The worst skew is 25.3 ps, and en leads en_b at turn-off at every corner. The least trail is 18.4 ps, for ben_b at ff_hot with sel falling. The ben_b trail is the body stage's delay less the time by which en_b lags en, so it is thinnest at the fast corner.

4 Bulk-switched driver, extracted
=================================

The following table gives the same delays for the extracted gate_driver, still loaded by the tg_switch schematic.

======== ======== ========= ========= ========= ========= ========= ============ ==============
Corner   sel      en (ps)   en_b (ps) Skew (ps) ben (ps)  ben_b     ben after    ben_b after
                                                          (ps)      en (ps)      en_b (ps)
======== ======== ========= ========= ========= ========= ========= ============ ==============
tt       rising   227.8     248.8     -21.0     333.4     289.1     105.6        40.3
tt       falling  240.8     270.8     -30.1     330.5     299.9     89.7         29.0
ss_hot   rising   252.0     287.8     -35.9     381.7     328.5     129.8        40.6
ss_hot   falling  270.8     302.4     -31.5     376.4     338.6     105.6        36.2
ss_cold  rising   255.7     279.7     -24.0     376.8     327.6     121.1        47.9
ss_cold  falling  270.1     303.8     -33.7     373.2     338.2     103.1        34.4
ff_hot   rising   201.1     229.4     -28.3     303.6     255.7     102.6        26.3
ff_hot   falling  217.0     244.8     -27.7     298.8     270.1     81.8         25.3
======== ======== ========= ========= ========= ========= ========= ============ ==============

The extracted driver lags en_b behind en by 6 to 11 ps more than its schematic, as the plain driver did. The body stages themselves are 12 to 23 ps slower when extracted, more than that lag, so every trail grows. The least trail is 25.3 ps (ben_b at ff_hot, sel falling) against 18.4 ps on the schematic, and the worst skew is 35.9 ps (ss_hot, sel rising).

5 Gates of the extracted channel
================================

The following table gives the delays from sel to the gate of every switch device in the extracted mux_channel, where the phase tracks and drops lie between the driver and each gate. Each group shows the least, mean and greatest delay over its devices: the main nfet and the pfet dummies on en, the main pfet and the nfet dummies on en_b, the body switches on ben (nfet tie and pfet rail tie) and on ben_b (nfet rail tie and pfet tie). The skews are taken between the group means, main nfet less main pfet. Each trail is the earliest body-switch gate less the latest main gate of its phase (ben against the main nfet, ben_b against the main pfet).

======== ======== ============= ============= ============= ============= ============= ============= ======= ========== ==========
Corner   sel      main nfet     nfet dummy    main pfet     pfet dummy    ben gates     ben_b gates   n - p   ben trail  ben_b trail
                                                                                                    (ps)    (ps)       (ps)
======== ======== ============= ============= ============= ============= ============= ============= ======= ========== ==========
tt       rising   240/240/240   263/263/263   263/263/268   239/240/245   388/389/390   326/326/326   -23.6   148.0      58.3
tt       falling  252/253/253   287/287/288   287/288/292   252/253/257   378/379/380   339/339/339   -35.0   125.2      47.6
ss_hot   rising   265/265/265   302/302/302   302/303/307   264/265/269   441/442/443   371/371/371   -37.7   175.7      64.1
ss_hot   falling  284/284/284   319/319/320   320/320/324   283/284/288   432/433/435   382/382/382   -36.0   148.1      57.6
ss_cold  rising   269/269/269   295/295/295   295/295/299   268/269/273   438/440/441   369/369/369   -26.6   169.5      69.7
ss_cold  falling  282/282/283   322/322/322   322/322/326   282/282/287   427/429/430   382/382/382   -39.7   144.8      56.1
ff_hot   rising   213/213/213   242/243/243   242/243/247   212/213/217   353/354/355   289/289/289   -29.9   139.9      42.4
ff_hot   falling  229/229/229   260/260/260   260/260/264   228/229/233   341/343/344   306/306/306   -31.0   112.1      41.5
======== ======== ============= ============= ============= ============= ============= ============= ======= ========== ==========

The worst skew of the run is 39.7 ps (main nfet less main pfet at ss_cold, sel falling), against the budget of 150 ps, and each dummy follows its phase's main device within 0.4 ps. At turn-off the main nfet opens 31 to 40 ps before the main pfet at every corner, as the budget asks. Every body switch turns after the main devices of its phase at both edges. The least trail at the gates is 41.5 ps (ben_b at ff_hot, sel falling), more than the driver alone shows, because the small body inverters charge their tracks slowly: at tt with sel rising, en reaches the main nfet gates 12 ps after the driver's own output of section 4, and ben reaches its gates 56 ps after it. The greatest spread within one group is 5.3 ps, over the pfet dummies at tt with sel rising.

6 Checks of the measurement
===========================

At tt the run simulates each of the three testbenches a second time, writes the waveforms, and finds the 50 % crossings in Tcl instead of with ``.meas``. Every delay, skew and trail of the schematic and extracted driver and of every gate group of the channel agreed within 0.01 ps against a 2 ps tolerance, which would catch a factor of 2 or an edge taken from the wrong sel transition. The run also fails any delay outside 0 to 2 ns, any trail of 0 ps or less, any netlist whose driver or switch ports differ in name or order from those the testbench connects, and any body switch of the channel that lies between in and out.

A deliberately broken driver shows that the trail rule fails the run. In an earlier run of this report (2026-12-25), ``build/skew_try/leading/gate_driver.spice``, a copy of the gate_driver schematic whose ben_b inverter takes its input from the pass node instead of en, was run by ``tclsh bin/ossamux skew -driver build/skew_try/leading/gate_driver.spice -out build/skew_try/leading/out`` and failed with ben_b leading en_b by 55 to 96 ps at every corner and edge. ``tests/skew.test`` applies ``tests/cases/body_phases_swapped.patch`` to a copy of the netlist writer, and the trail check fails there too.
