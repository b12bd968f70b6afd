======================
Off Leakage and Energy
======================

1 Design
========

The leakage bench holds every channel of ossamux off and takes the greatest current into one input pin, with each pin held in turn at 0 V and at the supply, out forced to the opposite rail and the other pins at 0.9 V (Ossamux Input Path Architecture, section 2.1). The current counts every path into the pin: the pad diodes, the series resistor and, behind it, the off switch with its input-side junctions, the edge finger on the input side and both body switches.

The kit's pad diodes carry a series resistance of about 1e-11 Ohm (pad_cell study, section 5). The current of a voltage source on a pad node is then the sum of terms of about 1e11 S times the node voltage, and at 0.9 or 1.8 V it is lost to rounding by some uA, while at 0 V it reads to the pA. A resistor in series with the source reads no better, because the pad node's voltage carries the same rounding (a probe at ff_hot with 1 Ohm and 1 kOhm in series with pins at 1.8 and 0.9 V, not kept, read 12.8 uA and 6.9 uA). The bench therefore puts the pin under test on the reference node and moves vss below it by the pin's level, with vdd the supply above vss. Every voltage between the block's nets is then the one that the row defines, and the source on the pin reads its current at 0 V. The other pins and out are set against vss. The bench uses the block's ports only, so it serves the extracted netlist as it does the schematic.

The energy bench changes the select from channel k to k + 1, and from 7 to 0, with every input at 0.9 V. The old select falls at 2 ns and the new one rises at 3 ns, each with a 200 ps edge, so that their 50 % points lie 1 ns apart. The figure is the integral of v(vdd) times the current that the supply delivers, from 1 ns before the old select's 50 % point to 20 ns after the new select's, and the greatest over the eight changes.

Both benches write what they measured with ngspice's wrdata in the same run (the operating points of the leakage bench and the waveforms of every change of the energy bench), and the numpy cross-check of section 5 recomputes each figure from it.

2 Runs
======

The runs of this report are listed in the following table. Each ran on the netlists that ``bin/ossamux netlist`` writes from ``cells/sizes.txt`` as committed with this report. The netlists are schematics with the drawn diffusion geometry. They hold no wiring, no layout parasitics and no deep n-well, so the well charge that the deep n-well junction draws from vdd is missing from every energy figure (section 4).

======================== ==========================================================================
Run                      Command
======================== ==========================================================================
leakage run              ``tclsh bin/ossamux bench benches/leakage.sp -netlist build/cells/ossamux.spice -corner tt,ss_hot,ss_cold,ff_hot -figures leakage_na,leakage_channel,leakage_level_v,leakage_signed_na``
leakage paths run        ``tclsh bin/ossamux bench benches/leakage_paths.sp -netlist build/cells/ossamux.spice -corner tt,ss_hot,ss_cold,ff_hot -out build/leakage_paths`` with the figures pin, up, down, core and sum at low and high
energy run               ``signoff sim signoff/ossamux.toml energy --schematic``
branch run               ``make energy`` (``tclsh bin/ossamux energy``), into ``build/energy/energy.txt``
cross-check run          ``make crosscheck``, into ``build/crosscheck``
======================== ==========================================================================

3 Leakage
=========

The greatest pin current at each corner is given in the following table (run: leakage run). The row holds at ff_hot, at most 5 nA. The eight schematic channels are equal, so the channel named is set by the last digits of the solution.

========= =============== ========= ===========
Corner    leakage_na (nA) Pin level Sign
========= =============== ========= ===========
tt        0.0614          0 V       out of pin
ss_hot    0.3676          0 V       out of pin
ss_cold   0.0580          0 V       out of pin
ff_hot    0.6334          0 V       out of pin
========= =============== ========= ===========

The row holds at ff_hot with a margin of 7.9 times. The pin at 0 V with out at vdd is the worse case at every corner. At the hot corners the switch draws about the same current at both levels, and the pd2nw diode to vdd, reverse-biased by the whole supply at 0 V, leaks 121 pA against 70 pA of the pw2nd diode at 1.8 V.

The current of pin 0 is split into its paths in the following table, in pA (run: leakage paths run). The diode currents are read from the diode instances and the core current from the resistor strips, by the schematic's device names, so this run does not serve an extracted netlist. The hand figure of the core is ``ossamux::equations::tied_leakage`` on the fitted table (nfet 80 um, pfet 125 um and the body switches of 2 and 4 um, each tie counted while the pin stands at the rail opposite its well's). Out of the pin is negative.

========= ====== ========= ========= ========= ========= ========
Corner    Pin    Pin       Diode to  Diode to  Core      Core by
          level  current   vdd       vss                 hand
========= ====== ========= ========= ========= ========= ========
tt        0 V    -61.4     -1.9      0.0       -59.6     -55.6
tt        1.8 V  41.4      0.0       1.9       39.5      38.5
ss_hot    0 V    -367.6    -121.2    0.0       -246.4    -239.6
ss_hot    1.8 V  305.6     0.0       70.3      235.4     235.1
ss_cold   0 V    -58.0     -1.9      0.0       -56.2     -52.2
ss_cold   1.8 V  38.0      0.0       1.9       36.1      35.0
ff_hot    0 V    -633.4    -121.2    0.0       -512.3    -504.9
ff_hot    1.8 V  574.7     0.0       70.3      504.4     504.8
========= ====== ========= ========= ========= ========= ========

The sum of the three paths equals the pin current of the same run to every printed digit, which confirms that the pin source on the reference node reads the current in full. The core current lies within 8 % of the hand figure at every corner and within 1.5 % at ff_hot. The diode to vdd reads 121 pA at ff_hot, over the 0.1 nA that the leakage budget gives the diodes (Ossamux Input Path Architecture, section 6), as the pad cell study found. The whole pin stays at 0.63 nA against the budget's sum of 0.6 nA for the nfet, 0.24 nA for the pfet, under 0.05 nA for the ties and 0.12 nA for the diodes.

4 Energy
========

The greatest energy of one select change between two inputs at 0.9 V at each corner is given in the following table (run: energy run). The row is a stretch row of at most 1 pJ at every corner.

========= ============= ========
Corner    energy_pj     Change
========= ============= ========
tt        1.391         0 to 1
ss_hot    1.442         0 to 1
ss_cold   1.368         0 to 1
ff_hot    1.781         0 to 1
========= ============= ========

The row is missed at every corner, by 37 to 78 %, and stands in signoff/pending. Every change between inputs at 0.9 V draws the same energy on the schematic. A change whose out falls from 1.8 V to 0 V draws several times more from vdd and misses the row by far more, because the dummies of the seven off channels are on and couple out to their gate phases, and a change whose out rises returns energy to vdd.

``make energy`` splits the supply of the change from channel 0 to 1 at tt into its branches. It runs a copy of the ossamux netlist in which each device of gate_driver and tg_switch that touches vdd takes it through an ammeter of its branch, and the energy bench beside it on the netlist itself. The branches are given in the following table (run: branch run).

=================== ============================================= ========== ======
Branch              Devices                                       Energy     Share
                                                                  (pJ)
=================== ============================================= ========== ======
gate phases         output stages of en and en_b                  0.901      65 %
delay stages        first inverter, pass gate, second stages      0.365      26 %
switched wells      pfet rail switch                              0.074      5 %
body phases         body-phase inverters                          0.053      4 %
wells on the rails  pfet dummies' n-well, edge fingers' gates     -0.002     0 %
sum                                                               1.391
whole supply                                                      1.391
energy bench        change 0 to 1 on the netlist itself           1.391
=================== ============================================= ========== ======

The gate phases charge the main nfet and the pfet dummies of the new channel and the main pfet and the nfet dummies of the old channel. Their energy lies between the hand bounds of ``ossamux::energy::hand``, 0.38 pJ for the channel and overlap charge at 0.9 V alone and 2.10 pJ for the whole oxide and both overlaps over the supply, because each main device turns on only near the top of its gate swing and the depletion charge under the gate lies between the two. The delay stages take a quarter of the energy, most of it the second stages' crossing current, which does not scale with the switch. A change within 1 pJ would need the gate phases under about 0.5 pJ with the driver as it is, about 55 % of the switch width, and the bandwidth at ss_cold leaves no such margin on the schematic (Bulk Switching, section 3). ``make energy`` holds the branch sum to the supply within 2 %, the supply to the energy bench within 2 % and the gate phases between the hand bounds.

The switched wells of both channels move at every change. The charge that each body switch passes into its well over the window of the energy bench is given in the following table in fC (run: branch run). Into the well is positive.

=================== =============== ================ ===============
Well and switch     New channel     Old channel      Source of the
                                                     charge
=================== =============== ================ ===============
n-well, tie          65.4            12.0            input pin
p-well, tie          -38.3           -3.0            input pin
n-well, rail         -18.7           -58.3           vss
p-well, rail         10.9            30.4            vdd
=================== =============== ================ ===============

The new channel's n-well rises from vss to the input and draws 65 fC from its pin, and its p-well falls from vdd to the input and returns 38 fC to the pin, so each change draws a net 27 fC from the new pin into the switched wells, which vdd does not see. The old channel's wells return to the rails through the rail switches, 58 fC into vss and 30 fC from vdd, and before its ties open they still draw 12 fC and return 3 fC at the old pin. The rail switches of the new channel pass charge of the opposite sign while its gate phases couple into the wells, before the ties take over. The deep n-well under each nfet well sits on vdd, so on the layout each n-well step also draws its well-to-deep-n-well charge from vdd, which the schematic does not hold. ``make energy`` holds the pin charge of each well of the new channel to the rail charge of the same well of the old channel within 40 %, because the two steps cross the same junctions with the main devices on in one and off in the other.

5 Cross-check
=============

``make crosscheck`` runs the ron, bandwidth, pedestal, leakage and energy benches at tt through the tool's loader and the mismatch bench through the tool's Monte Carlo (seeds 1 to 40), and the numpy program in ``crosscheck/`` recomputes every figure from the log and the wrdata file of the same run. Its tolerances and its largest relative difference for each bench are given in the following table (run: cross-check run).

========= ============================================ ========== ==============
Bench     Figures recomputed                           Tolerance  Largest
                                                                  difference
========= ============================================ ========== ==============
ron       ron_max_ohm with its channel and level,      1e-5, 1e-4 3.7e-8
          ron_mid_ohm from the sweep row at 0.9 V
bandwidth f3db_mhz with its channel and level          1e-4       2.0e-7
pedestal  pedestal_mv, pedestal_signed_mv, and each    1e-4, 1 ps 1.8e-5
          channel's gate edge and out before and after
leakage   leakage_na, leakage_signed_na with channel   2e-5       4.8e-7
          and level, every pin at both levels present
energy    energy_pj with its change, and each          5e-3, 1 ps 1.8e-3
          change's select edges and window
mismatch  each sample's ron_delta_pct from its Ron0    1e-4       1.7e-6 (sigma)
          and Ron7, the count, mean and sigma of the
          tool's summary
========= ============================================ ========== ==============

The run compared 117 figures and passed every one. The eight schematic channels agree to about 1e-8, so the channel or change that the cross-check picks as the worst is often another than the bench's, and the bench's pick passes where its own recomputed value lies within the tolerance of the worst. ngspice's ``meas integ`` takes Simpson's rules over runs of equal steps, which the numpy trapezoids leave 1.8e-3 below at tt, so the energy is held to 5e-3 and its window is checked on its own: the printed 50 % points of both selects and the ``from=`` and ``to=`` of each integral must lie within 1 ps of those that numpy finds in the waveforms. A mismatch sample near zero reads a larger relative difference (2.1e-3 for sample 4), inside the floor of 1e-4 %.

The tests in ``tests/crosscheck`` write synthetic waveforms and logs and plant the errors that the cross-check must catch, among them a doubled energy integral (``test_energy_doubled_integral_fails``), a rising select edge taken for the falling one (``test_energy_rising_edge_taken_for_falling_fails``, ``test_pedestal_gate_rising_edge_taken_for_falling_fails``), a swapped sign of the step (``test_pedestal_swapped_sign_fails``) and a crossing on the wrong side (``test_bandwidth_rising_crossing_fails``, ``test_bandwidth_far_sample_of_crossing_fails``). One test stays a listed miss: a bandwidth taken at the sample point beyond the crossing passes when the crossing lies within 1e-4 of that point (``test_bandwidth_far_sample_next_to_crossing_fails``).

6 Open items
============

The energy row is missed at every corner on the schematic. The leakage and energy rows are held on the schematic until the top cell is laid out, and the leakage paths run reads device names that an extracted netlist does not keep. The cross-check compares the worst energy alone and not each change's, and it checks the pedestal's settling time of 20 ns only through the value of out, which has settled by then. The benches write their waveforms under fixed names, so a worker that runs two corners of one bench keeps the later corner's file only, and the cross-check fails such a folder.
