=============
Switch Sizing
=============

1 Design
========

The switch is the plain transmission gate of tg_switch, with both bodies on the rails. The hand equations propose its sizes, and an ngspice sweep on the schematic refines them. Every figure in this report was made by one run of ``bin/ossamux size``, which reads the fitted table written by ``bin/ossamux fit`` (``lib/ossamux/fit_table.txt``). The report is written by that run and is not edited by hand.

The channel length stays at 0.25 um, where the off leakage of both devices is small at the drawn finger width, and every finger is 5 um wide. The sizes are judged against the design targets in the following table. Each target is worked at its own corner.

======== ======= ===== ==== =================================================
Target   Corner  Limit Unit Source
======== ======= ===== ==== =================================================
ron_cold ss_cold 900   Ohm  ron_worst_cold row, 1000 Ohm less a tenth
ron_hot  ss_hot  900   Ohm  ron_worst row, 1000 Ohm less a tenth
ron_mid  tt      450   Ohm  ron_mid row, 500 Ohm less a tenth
mismatch tt      1.2   %    design target of the mismatch budget
leakage  ff_hot  1.7   nA   nfet 1.2 nA and pfet 0.5 nA of the leakage budget
out_load ss_hot  6.5   pF   upper end of the pedestal budget's load on out
======== ======= ===== ==== =================================================

The load on out is the 1 pF sampling capacitor and the seven channels that stay off, each with its dummies on. The selected channel's own capacitance is not counted. The mismatch is the sigma of the Ron difference of two channels at 0.9 V, from each device's Pelgrom sigma (the kit's coefficients and delvto factors) and the slope of the conductance with the gate drive.

2 Proposal
==========

The equations take the nfet width from the mismatch target and the pfet width from the worst Ron at ss_cold and ss_hot, in three passes from the starting point of the plan. Each dummy is sized to draw, when it turns on, the channel and overlap charge that its main device gives out at turn-off. That gives dummy shares of 0.500 (nfet) and 0.500 (pfet), rounded to whole fingers. The proposal is given in the following table.

======== =========== ============ =========== ============ ============ ============ ===============
Sizes    nfet W (um) nfet fingers pfet W (um) pfet fingers nfet dummy W pfet dummy W Gate area (um2)
======== =========== ============ =========== ============ ============ ============ ===============
proposal 180         36           190         38           90           95           138.75
======== =========== ============ =========== ============ ============ ============ ===============

The following table gives the proposal's figures by the equations (run: the equations of ``bin/ossamux size`` on the fitted table).

======= =============== ====== =============== ============ ============ ================ =============
Corner  Worst Ron (Ohm) at (V) Ron 0.9 V (Ohm) Mismatch (%) Leakage (nA) Off channel (pF) Out load (pF)
======= =============== ====== =============== ============ ============ ================ =============
tt      591             1.03   102             1.183        0.089        0.535            4.75
ss_hot  295             1.02   102             0.953        0.511        0.581            5.07
ss_cold 884             1.03   129             1.272        0.081        0.540            4.78
ff_hot  167             1.03   69              0.815        1.079        0.569            4.98
======= =============== ====== =============== ============ ============ ================ =============

3 Sweep
=======

The sweep runs 3 rounds. Each round puts a three by three grid of main widths around the sizes kept so far, with steps of 20 %, 10 %, 5 % of the widths (at least one finger pair), and the dummies keep the proposal's shares. One ngspice deck at each corner holds every candidate of the round (``build/sizing/round_N``, job ``sizing_CORNER``), and each candidate's netlist is the tg_switch that ``bin/ossamux netlist`` writes, with the diffusion areas and perimeters that layout draws. A round keeps the candidate of least gate area that meets every target, or, when none does, the one whose worst excess is least. The first round also runs the starting point of the plan. The following table gives every candidate with its figures at the targets' corners.

===== =============== ============== ============= ============= ============ ============ ============= ======
Round Candidate       ron_cold (Ohm) ron_hot (Ohm) ron_mid (Ohm) mismatch (%) leakage (nA) out_load (pF) Kept
===== =============== ============== ============= ============= ============ ============ ============= ======
1     140/150/70/75   1138           374           122           1.316        0.840        4.21          misses
1     140/190/70/95   979            321           122           1.313        0.858        4.53          misses
1     140/230/70/115  874            285           121           1.309        0.887        4.84          misses
1     180/150/90/75   1036           343           95            1.163        1.065        4.76          misses
1     180/190/90/95   893            294           95            1.161        1.079        5.07          kept
1     180/230/90/115  792            260           95            1.159        1.093        5.38
1     220/150/110/75  962            321           78            1.054        1.291        5.30          misses
1     220/190/110/95  828            274           78            1.051        1.304        5.61
1     220/230/110/115 735            242           78            1.050        1.318        5.92
1     160/250/80/125  788            257           106           1.226        1.004        5.27          misses
2     160/170/80/85   1001           329           107           1.231        0.960        4.64          misses
2     160/190/80/95   934            306           107           1.230        0.966        4.80          misses
2     160/210/80/105  876            287           107           1.228        0.975        4.95          misses
2     180/170/90/85   954            316           95            1.161        1.072        4.91          misses
2     180/190/90/95   893            294           95            1.161        1.079        5.07          kept
2     180/210/90/105  840            275           95            1.160        1.086        5.22
2     200/170/100/85  920            304           86            1.103        1.185        5.18          misses
2     200/190/100/95  856            284           85            1.102        1.192        5.34
2     200/210/100/105 807            265           85            1.101        1.199        5.50
3     170/180/85/90   944            310           100           1.194        1.019        4.86          misses
3     170/190/85/95   913            299           100           1.194        1.023        4.93          misses
3     170/200/85/100  885            290           100           1.193        1.026        5.01
3     180/180/90/90   923            305           95            1.161        1.076        4.99          misses
3     180/190/90/95   893            294           95            1.161        1.079        5.07          kept
3     180/200/90/100  866            284           95            1.160        1.083        5.15
3     190/180/95/90   902            299           90            1.130        1.132        5.13          misses
3     190/190/95/95   874            289           90            1.131        1.135        5.20
3     190/200/95/100  848            279           90            1.130        1.139        5.28
===== =============== ============== ============= ============= ============ ============ ============= ======

A candidate is named by its nfet, pfet, nfet dummy and pfet dummy widths in um. "misses" marks a candidate that misses a target.

4 Refined sizes
===============

The sizes kept by the last round are written to ``cells/sizes.txt`` and given in the following table beside the proposal and the starting point of the plan.

========== =========== ============ =========== ============ ============ ============ ===============
Sizes      nfet W (um) nfet fingers pfet W (um) pfet fingers nfet dummy W pfet dummy W Gate area (um2)
========== =========== ============ =========== ============ ============ ============ ===============
proposal   180         36           190         38           90           95           138.75
refined    180         36           190         38           90           95           138.75
plan start 160         32           250         50           80           125          153.75
========== =========== ============ =========== ============ ============ ============ ===============

The following table gives the refined sizes' figures at the four corners (run: sweep round 3 of ``bin/ossamux size``).

======= =============== ====== =============== ============ ============ ================ =============
Corner  Worst Ron (Ohm) at (V) Ron 0.9 V (Ohm) Mismatch (%) Leakage (nA) Off channel (pF) Out load (pF)
======= =============== ====== =============== ============ ============ ================ =============
tt      591             1.03   95              1.161        0.089        0.535            4.75
ss_hot  294             1.03   94              0.932        0.511        0.581            5.07
ss_cold 893             1.03   120             1.259        0.081        0.540            4.78
ff_hot  164             1.03   64              0.794        1.079        0.569            4.98
======= =============== ====== =============== ============ ============ ================ =============

The refined sizes meet every target of section 1.

The following table gives the starting point of the plan (nfet 160/0.25, pfet 250/0.25, half-size dummies) under the same decks (run: sweep round 1 of ``bin/ossamux size``).

======= =============== ====== =============== ============ ============ ================ =============
Corner  Worst Ron (Ohm) at (V) Ron 0.9 V (Ohm) Mismatch (%) Leakage (nA) Off channel (pF) Out load (pF)
======= =============== ====== =============== ============ ============ ================ =============
tt      520             1.02   106             1.226        0.108        0.554            4.88
ss_hot  257             1.01   104             0.974        0.476        0.609            5.27
ss_cold 788             1.02   134             1.331        0.101        0.557            4.90
ff_hot  142             1.02   70              0.824        1.004        0.603            5.22
======= =============== ====== =============== ============ ============ ================ =============

The plan's own schematic runs of the starting point, in the Ossamux Input Path Architecture, section 1.5, gave a worst Ron of 789 Ohm at ss and 27 C and 259 Ohm at ss and 85 C, a Ron of 124 Ohm and 99 Ohm at 0.9 V at those corners, and a mismatch sigma of 1.12 % over 40 tt_mm samples at nfet 160/0.25 with a pfet of 200/0.25. Those runs had no diffusion areas on the fingers and no high resistance and capacitance files.

5 Bandwidth
===========

The sizes are not set by the bandwidth row, because the plain gate cannot meet it near 1.0 V at any width (Ossamux Input Path Architecture, section 1.7). The following table gives the first-order bandwidth 1 / (2 pi Ron C) of the refined switch at its worst Ron into the out load of section 4, without the series resistor, which is not drawn yet. The first two columns come from sweep round 3. The last two use the equations with both bodies tied to the input, as the bulk-switched channel will tie them, on the same load.

======= ==================================== =============== ============================ ===============
Corner  Worst Ron, bodies on the rails (Ohm) Bandwidth (MHz) Worst Ron, bodies tied (Ohm) Bandwidth (MHz)
======= ==================================== =============== ============================ ===============
ss_hot  294                                  107             64                           494
ss_cold 893                                  37              85                           390
======= ==================================== =============== ============================ ===============

With its bodies on the rails the switch alone stays under the 100 MHz row at ss_cold, before any series resistor. The bandwidth row stays open in signoff/pending until the bulk-switched channel is built.

6 Limits of the equations
=========================

The equations are fitted at one length and one finger width, and refuse any other length. The surface potential term phi2 is a fitted shape parameter, not a physical potential. Where the body effect is nearly linear over the supply, phi2 and the body factor trade off along a flat valley, and phi2 runs as high as 8.22 V. The load is worked with out at mid-rail only, and the mismatch counts the threshold terms of the kit, which are its only mismatch terms for these devices. ``make check-equations`` compares each equation with a single-device run at one point.
