==============
Bulk Switching
==============

1 Design
========

Each channel of mux8 is a bulk-switched transmission gate. The main nfet sits in an isolated p-well (net nbody) in deep n-well, and the main pfet in an n-well of its own (net pbody). While the channel is selected, two body switches tie both wells to the channel input, so that neither main device carries a body effect and the worst Ron falls by a factor of three to six and moves from 1.03 V to about 1.13 V (section 3). While the channel is off, two more body switches hold nbody on vss and pbody on vdd, so the off state and its junction bias are those of the plain gate. The charge-cancelling dummies sit in wells of their own on the rails. Their size, the release offset of the body phases and the side ratio of the main pfet were set by the release-offset study of section 4.

The devices of tg_switch are listed in the following table. Widths and lengths are in um, and every finger carries the diffusion area and perimeter that the layout will draw.

============ =========== ========== ======= ===== ============= ===============================
Device       Drain       Gate       Source  Body  W / L         Fingers
============ =========== ========== ======= ===== ============= ===============================
xn_main      in          en         out     nbody 80 / 0.25     16 of 5
xp_main      in          en_b       out     pbody 125 / 0.25    25 of 5
xn_edge      out         vss        out     nbody 5 / 0.25      2, one at each end of the row
xp_edge      out         vdd        out     pbody 5 / 0.25      1, at the end of the row on out
xp_edge_in   in          vdd        in      pbody 5 / 0.25      1, at the end of the row on in
xn_tie       nbody       ben        in      nbody 2 / 0.25      1
xn_rail      nbody       ben_b      vss     vss   2 / 0.25      1
xp_tie       pbody       ben_b      in      pbody 4 / 0.25      1
xp_rail      pbody       ben        vdd     vdd   4 / 0.25      1
xn_dummy     out         en_b       out     vss   36 / 0.25     8 of 4.5
xp_dummy     out         en         out     vdd   56.25 / 0.25  10 of 5.625
============ =========== ========== ======= ===== ============= ===============================

The rail ties sit in wells on their rails, never in the wells that they switch. In the switched well the vss diffusion of xn_rail and the vdd diffusion of xp_rail would be forward biased whenever the body follows the input (Ossamux Design Review, finding B5). ``make check-bodies`` holds the current into the selected pin, with out at the pin level, under 10 nA at tt, ss_hot and ff_hot. It reads 0.0015, 0.0034 and 0.0071 nA.

gate_driver makes en and en_b from sel through paths of equal delay, as before, and each body phase is the opposite gate phase through one more inverter (``body_release_offset`` 1 in the sizes file, which the netlist writer can also set to 0 or -1 to move the body phases to the gate edge or one stage ahead of it). At turn-on the main devices turn on first and the bodies are then tied to the input, and at turn-off the main devices turn off first and the bodies then go to the rails. The sampling instant is therefore the main gate edge, and the select-to-gate delay is the same at both edges, so break-before-make between channels is the 1 ns dead time of the select contract (Ossamux Design Review, finding B2). The phase-skew run gives the body trails (Gate Driver Phase Skew).

pad_cell holds the series resistor of four res_high_po strips (79.9 Ohm at tt, 93.1 Ohm at ss_hot) and the two clamp diodes (Pad Cell). ossamux holds eight pad_cell, mux8 on their core nets and a cap_mim_m3_1 of 22.2 um square on out.

The main pfet has 25 fingers, an odd count, so the last strip of its row lies on in. The edge finger beyond it takes the net of that strip on both sides (xp_edge_in), so that no off finger stands between in and out (Ossamux Design Review, finding R2).

The plain gate that the layouts drew before the bulk-switched channel (plain_switch, nfet 180/0.25, pfet 190/0.25, half-size dummies in the switch rows, both bodies on the rails, with plain_driver) was put in the same mux8 and ossamux for comparison. ``bin/ossamux netlist`` writes that pair to ``build/cells/plain``.

2 Runs
======

The runs of this report are listed in the following table. Each ran on the netlists that ``bin/ossamux netlist`` writes from ``cells/sizes.txt`` as committed with this report, through the tool's loader, except where the table says otherwise. The netlists are schematics with the drawn diffusion geometry. They hold no wiring, no well-to-substrate or well-to-deep-n-well capacitance and no layout parasitics, so the bandwidth figures read high against what the extracted layout will give.

====================== ============================================================
Run                    Figures
====================== ============================================================
``make bulk-runs``     section 3, both gates at tt, ss_hot and ss_cold
``make release-study`` section 4, every point of the study
``signoff sim``        section 5, sign-off's sigma over 40 samples
``bin/ossamux mc``     section 5, the tool's sigma over seeds 1 to 40
``make sampled``       section 6, held gain at ss_hot and ss_cold
``make charge``        section 7, charge balance at tt and 0.9 V
``bin/ossamux bench``  section 8, pedestal over the input range at the four corners
====================== ============================================================

The three commands named without make were ``signoff sim signoff/ossamux.toml mismatch --schematic --samples 40``, ``tclsh bin/ossamux mc benches/mismatch.sp -netlist build/cells/mux8.spice -figures ron_delta_pct,ron0_ohm,ron7_ohm`` and ``tclsh bin/ossamux bench benches/pedestal_range.sp -netlist build/cells/ossamux.spice -figures range_level_v,range_pedestal_mv,range_worst_mv,range_worst_level_v -corner tt,ss_hot,ss_cold,ff_hot``.

The benches are those that sign-off runs, and three more. ron forces out 1 mV below the selected input and reads the current into out, over inputs from 0 to 1.8 V in 10 mV steps and every channel. bandwidth takes the least -3 dB frequency from an input pin to out over the eight channels and input levels from 0 to 1.8 V, in 20 mV steps and 10 mV steps from 0.8 to 1.4 V, against the gain at 1 kHz, with an AC sweep to 10 GHz. pedestal takes the greatest step on out over the eight channels, from just before the select edge to 20 ns after the main gate edge, with the input at 0.9 V. mismatch reads the Ron of channels 0 and 7 at 0.9 V in the same way as ron and prints 100 (Ron0 - Ron7) / ((Ron0 + Ron7) / 2) once for each sample. overlap moves the select from channel 0 to channel 1 with a 1 ns dead time, the pins at 0.2 and 1.6 V in both orders, and takes the greater charge drawn from the old pin after the new select rises. pedestal_range takes the pedestal of channel 0 as pedestal does, at inputs from 0.1 to 1.7 V in 0.2 V steps. sampled is described in section 6. The eight schematic channels are equal, so the channel named with a least or greatest figure is set by the last digits of the solution.

3 Figures
=========

The figures of both gates are given in the following table (run: ``make bulk-runs``). The level is the input level of the worst point.

============================= ========== ================== ================== ==================
Figure                        Gate       tt                 ss_hot             ss_cold
============================= ========== ================== ================== ==================
least bandwidth (MHz)         bulk       234.7 at 1.14 V    219.1 at 1.15 V    192.9 at 1.13 V
                              plain      43.7 at 1.03 V     69.2 at 1.03 V     29.1 at 1.03 V
worst Ron (Ohm)               bulk       117.1 at 1.13 V    100.7 at 1.15 V    140.4 at 1.12 V
                              plain      590.7 at 1.03 V    293.8 at 1.03 V    893.4 at 1.03 V
Ron at 0.9 V (Ohm)            bulk       54.6               59.7               61.9
                              plain      94.9               93.8               119.9
pedestal at 0.9 V (mV)        bulk       -1.874             -1.461             -2.769
                              plain      -0.514             -0.619             -0.384
overlap charge (pC)           bulk       0.0028             0.0046             0.0044
                              plain      0.00003            0.00010            0.00002
============================= ========== ================== ================== ==================

The bulk-switched channel meets the bandwidth row at both slow corners with a margin of 93 % at ss_cold, where the plain gate reads 29 MHz. The margin is for the wiring, the well capacitance and the parasitics of the layout. The worst Ron falls by a factor of six at ss_cold and moves from 1.03 V to about 1.13 V. An operating-point probe of the selected channel at ss_cold, run once on the netlists of the previous point (half-size dummies) and not kept, put nbody at 1.300 V for an input of 1.3 V and pbody at 0.500 V for 0.5 V, so at DC both wells follow the input and the peak is where the two conductances without body effect add to the least. The pedestal at 0.9 V stays under 2.8 mV at every corner, against the 5 mV row at tt.

The overlap charge of the bulk-switched channel is 3 to 5 fC, against 0.1 pC. No channel conducts while the other does, because the gap between the 50 % points of the old en falling and the new en rising is 1.014 ns at every corner. The charge is coupling, not conduction. As out swings by 1.4 V through the new channel, the old channel's out-side junctions move its well, which is held to the rail through a 2 or 4 um body switch, and the well couples into the old input. ``make overlap`` runs the limit corners ff_hot and ss_cold, with a copy whose new select rises 1 ns early and its hand check.

The figures of the 80 / 125 switch with its bodies held on the rails were run on the half-size point of the previous issue and are given in the following table, from the bandwidth bench on a copy of the netlists with the bodies_to_rails fault applied (``tclsh bin/ossamux bench benches/bandwidth.sp -netlist build/rails_copy/build/cells/ossamux.spice -figures f3db_mhz,f3db_channel,f3db_level_v -corner tt,ss_hot,ss_cold``, after ``patch -p1`` of ``tests/faults/bodies_to_rails.patch`` into ``build/rails_copy``).

============================= ================== ================== ==================
Figure                        tt                 ss_hot             ss_cold
============================= ================== ================== ==================
least bandwidth (MHz)         40.8 at 1.02 V     67.9 at 1.01 V     26.5 at 1.02 V
============================= ================== ================== ==================

The same switch with its body switches working read 182.8 MHz at ss_cold, so the gain comes from the body ties and not from the smaller switch. Sign-off's bodies_to_rails fault applies the same patch and fails the bandwidth_cold row.

4 Release offset, side ratio and dummy share
============================================

Three choices set how the well steps and the dummies meet at the sampling instant: the release offset of the body phases (``body_release_offset``, -1 for one driver stage ahead of the main gate edge, 0 for the edge itself and 1 for one stage after it), the ratio of the main pfet's out-side strips to its input-side strips (``pfet_out_ratio``), and the dummy width as a share of the main device. The out-side strips stay at the contacted minimum, so a ratio under 1 widens the input-side strips and leaves the out-side junction as it is. ``make release-study`` writes the netlists of each point from a copy of the sizes file with the three rows changed and runs, for each, the pedestal over the input range at tt and the held gain of section 6 at ss_hot and ss_cold. It ran every offset and ratio with half-size dummies and then the smaller dummies at offset 1 with equal strips. Its figures are given in the following table, the pedestal in mV at tt by input level and the held gain at 100 MHz.

====== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ====== =======
Offset Ratio Share 0.1 V 0.3 V 0.5 V 0.7 V 0.9 V 1.1 V 1.3 V 1.5 V 1.7 V ss_hot ss_cold
====== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ====== =======
-1     0.25  0.5   5.52  1.84  -0.69 -1.43 -1.04 -3.02 -5.25 -6.62 -7.42 0.894  0.872
-1     0.5   0.5   4.56  1.28  -0.99 -1.59 -1.12 -3.08 -5.31 -6.65 -7.38 0.893  0.872
-1     0.75  0.5   4.15  1.05  -1.12 -1.65 -1.15 -3.10 -5.33 -6.67 -7.37 0.893  0.872
-1     1     0.5   3.93  0.92  -1.19 -1.68 -1.17 -3.11 -5.34 -6.67 -7.37 0.893  0.872
0      0.25  0.5   6.63  3.42  0.54  -0.87 -0.93 -2.51 -4.59 -6.25 -7.25 0.894  0.874
0      0.5   0.5   5.50  2.77  0.24  -0.94 -0.95 -2.52 -4.58 -6.20 -7.17 0.894  0.874
0      0.75  0.5   5.04  2.49  0.11  -0.98 -0.95 -2.52 -4.57 -6.18 -7.14 0.894  0.874
0      1     0.5   4.78  2.34  0.04  -0.99 -0.96 -2.53 -4.57 -6.17 -7.12 0.894  0.874
1      0.25  0.5   6.94  3.66  0.73  -0.74 -0.88 -2.53 -4.67 -6.38 -7.35 0.894  0.874
1      0.5   0.5   5.90  3.06  0.46  -0.81 -0.89 -2.54 -4.66 -6.32 -7.28 0.894  0.874
1      0.75  0.5   5.47  2.81  0.35  -0.83 -0.90 -2.54 -4.65 -6.30 -7.25 0.894  0.874
1      1     0.5   5.23  2.67  0.28  -0.85 -0.90 -2.54 -4.64 -6.29 -7.23 0.894  0.874
1      1     0.3   -8.14 -9.19 -9.71 -8.49 -5.52 -4.13 -3.06 -1.23 1.33  0.937  0.918
1      1     0.35  -4.31 -5.79 -6.84 -6.29 -4.17 -3.61 -3.46 -2.67 -1.16 0.926  0.907
1      1     0.4   -0.83 -2.70 -4.24 -4.30 -2.95 -3.16 -3.83 -3.94 -3.35 0.915  0.896
1      1     0.45  2.33  0.10  -1.88 -2.50 -1.87 -2.83 -4.26 -5.18 -5.39 0.904  0.885
====== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== ====== =======

The release offset and the side ratio move the pedestal at 0.9 V by under 0.3 mV and the worst pedestal over the range by under 0.4 mV, and the held gain by under 0.003. The side ratio changes no out-side junction, and the gate-edge junction, which no strip width scales, carries about two thirds of the pbody step (section 7). The dummy share sets the pedestal over the range. With half-size dummies the ends of the range reach +3.9 to +6.9 mV at 0.1 V and -7.1 to -7.4 mV at 1.7 V, because at either end one main device carries most of the channel charge and gives less than half of it to out, so its half-size dummy takes back more than it gave.

The point chosen is the one of least worst pedestal over the range among those that keep the pedestal at 0.9 V within 2.5 mV, half of the row, and the held gain at least 0.707 at both slow corners. Half of the row is held back for the gate-to-out coupling of the layout, as the bandwidth budget holds half of the bandwidth back. The rule is ``ossamux::release::choose``, and it picks offset 1, ratio 1 and a share of 0.45 (worst 5.4 mV at 1.7 V, -1.87 mV at 0.9 V). A share of 0.4 gives a smaller worst (4.3 mV) but -2.95 mV at 0.9 V. The offset of 1 is the one that the architecture gives (Ossamux Input Path Architecture, section 1.7). It takes the sample through the bulk-switched channel, and at turn-on the main devices turn on before the wells are tied to the input, so the phase-skew run's rule that each body phase trails its gate phase stays as it is. With half-size dummies the offset of 0 lowers the worst by 0.1 mV only. The ratio of 1 draws the main pfet with equal strips and smaller wells. The sizes file holds the point, with the dummies at 36 um in 8 fingers (nfet) and 56.25 um in 10 fingers (pfet), exactly as the study ran it.

The smaller dummies also lighten the seven off channels on out, so the least bandwidth at ss_cold rose from 182.8 MHz to 192.9 MHz (section 3) and the held gain from 0.874 to 0.885.

The sizing sweep with the bodies tied to the input (Bulk-Switched Switch Sizing) proposed nfet 30 um and pfet 20 um from the equations, which meet the Ron and mismatch targets but reach only 116 MHz at ss_cold by its first-order estimate. Its rounds, which give the dummies the shares of the sizes file, kept nfet 70 um and pfet 140 um with dummies of 0.43, at 198.6 MHz at ss_cold against 192.9 MHz of the chosen sizes. Neither meets the sweep's schematic target of 200 MHz, which holds half of the bandwidth back for the layout. The chosen sizes stay, because the release-offset study and the mismatch runs were made on them, and the difference of 3 % in bandwidth comes at a higher mismatch (0.72 against 0.68 % by the sweep's estimate).

5 Mismatch
==========

The mismatch row is the sigma of ron_delta_pct of channels 0 and 7 at 0.9 V over 40 tt_mm samples. Sign-off holds the mux8 schematic to it in CI, and ``make check-mismatch`` runs the same bench through the tool's loader and Monte Carlo on the same netlist after each sign-off run. The figures are given in the following table.

========================================== =================== ==================
Figure                                     Value               Run
========================================== =================== ==================
sigma of ron_delta_pct, sign-off           0.5389 %            ``signoff sim``
sigma of ron_delta_pct, tool               0.5389 %            ``bin/ossamux mc``
mean of ron_delta_pct, tool                -0.102 %            ``bin/ossamux mc``
mean Ron of channels 0 and 7, tool         54.58 and 54.64 Ohm ``bin/ossamux mc``
sigma of Ron of channels 0 and 7, tool     0.229 and 0.221 Ohm ``bin/ossamux mc``
Pelgrom estimate, bodies tied to the input 0.635 %             the hand equations
Pelgrom estimate, bodies on the rails      1.738 %             the hand equations
========================================== =================== ==================

The two sigmas agree to every printed digit, because sign-off draws sample k with seed k and the tool's setseed k followed by reset deals the same values to the same devices. The check allows three combined standard errors of 40 samples (about 0.26 % here), so it would also pass a deal of the same spread by other seeds. The Pelgrom estimate with the bodies tied reads 18 % above the simulated sigma, and ``make check-mismatch`` holds the two within 35 %. The estimate leaves out the edge fingers and the body ties. With the bodies on the rails the estimate is 1.74 %, because at 0.9 V the nfet then has about 0.1 V of overdrive against about 0.4 V with its body tied. The row holds with a margin of 2.8 times on the schematic, and the 500-sample run that confirms the 1.2 % design target is still to come.

6 Held sample at 100 MHz
========================

The AC bench sees only the steady selected state, while the sample is taken as the gates open and the wells move (Ossamux Design Review, finding B1). The sampled bench therefore drives channel 0 with a 100 MHz sine of 50 mV on the input level of the least bandwidth, which the bench finds on its own with the levels and the AC sweep of the bandwidth bench. The select falls at 10 ns through the driver's own phases, and the held value is read 20 ns after the main gate edge. The sine runs at four phases a quarter period apart, and the held gain is the root sum of squares of the two opposite-phase differences over twice the amplitude, which takes out the pedestal. ``make sampled`` holds the gain to at least 0.707 at ss_hot and ss_cold, and to within 5 % of the first-order gain 1 / sqrt(1 + (f / f3db)^2) of the bench's own bandwidth at the same level. Its figures are given in the following table (run: ``make sampled``).

======= ========= ========== ========= ========= =====
Corner  Level (V) f3db (MHz) Held gain Hand gain Ratio
======= ========= ========== ========= ========= =====
ss_hot  1.15      219.1      0.9045    0.9097    0.994
ss_cold 1.13      192.9      0.8849    0.8878    0.997
======= ========= ========== ========= ========= =====

The held gain lies 0.3 to 0.6 % under the first-order gain, which leaves a margin of 25 % to the 0.707 limit at ss_cold.

7 Pedestal charge balance
=========================

``make charge`` works the pedestal at tt and 0.9 V from the fitted table as a balance of charge onto out and sets each term beside a simulated one. The simulated terms are differences of copies of the ossamux netlist in which channel 0's dummies are held off while still loading out and the driver, or in which its wells are held on the input. A 20 fC current pulse after the pedestal gives each copy's capacitance on out. The terms are given in the following table (run: ``make charge``), in fC onto out.

=================== ========= ============= =========== ===== ========
Term                Hand (fC) Uncertainty   Simulated   Ratio Judged
=================== ========= ============= =========== ===== ========
main devices        -27.23    10.79         -34.05      1.250 ratio
nbody well step     -30.66    3.20          -32.15      1.048 ratio
pbody well step     +34.07    3.70          +34.69      1.018 ratio
both well steps     +3.41     4.89          +2.55       0.746 absolute
nfet dummy          +38.58    5.19          +44.77      1.161 ratio
pfet dummy          -16.82    2.32          -19.15      1.139 ratio
both dummies        +21.76    5.68          +25.62      1.177 ratio
capacitance (fF)    3141.5    157.1         3142.2      1.000 ratio
net (mV)            -0.66     4.18          -1.87       2.849 absolute
=================== ========= ============= =========== ===== ========

Every term whose uncertainty is small against it lies within its band of 40 %, which a factor of 2 or a wrong sign would leave. The net is a difference of parts whose magnitudes add to 199 fC, so the hand balance cannot give even the sign of a pedestal of 2 mV, and it is judged in absolute terms against its uncertainty. The hand terms take half of each main channel's charge to out. The simulation gives out about a quarter more than that from the main devices, and about 15 % more from the dummies, whose terms are mostly overlap charge. The gate-edge junction carries 22.0 of the 34.1 fC of the pbody step.

8 Pedestal over the input range
===============================

The pedestal of channel 0 at the chosen point is given in the following table in mV, by corner and input level (run: ``bin/ossamux bench benches/pedestal_range.sp -netlist build/cells/ossamux.spice -corner tt,ss_hot,ss_cold,ff_hot``).

======= ===== ===== ===== ===== ===== ===== ===== ===== =====
Corner  0.1 V 0.3 V 0.5 V 0.7 V 0.9 V 1.1 V 1.3 V 1.5 V 1.7 V
======= ===== ===== ===== ===== ===== ===== ===== ===== =====
tt      2.33  0.10  -1.88 -2.50 -1.87 -2.83 -4.26 -5.18 -5.39
ss_hot  4.19  1.73  -0.34 -1.07 -1.46 -3.18 -4.69 -5.51 -6.14
ss_cold 2.99  0.41  -1.82 -2.95 -2.77 -3.87 -5.65 -7.08 -7.61
ff_hot  2.79  1.09  0.06  0.50  0.58  -0.82 -1.46 -1.18 -0.90
======= ===== ===== ===== ===== ===== ===== ===== ===== =====

The row is held at 0.9 V and tt only. The pedestal grows toward 1.7 V at every corner and reaches -7.6 mV at ss_cold, which the datasheet is to give.

9 Open items
============

The ben_b trail is the least of the body trails and must be run again on the extracted driver. The pedestal at 0.9 V leaves about 5 fF of uncompensated gate-to-out coupling to the layout before it reaches the row (Ossamux Design Review, section 7). The mismatch row awaits its 500-sample run, and every row its extracted layout.
