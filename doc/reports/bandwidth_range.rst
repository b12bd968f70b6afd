=======================================
Bandwidth over the Input Range
=======================================

1 Run
=====

Eight tg_switch channels of the schematic (Wn 160/0.25 and Wp 250/0.25 in 5 um fingers, half-size dummies) were placed on a 21.6 um square cap_mim_m3_1. Channel 0 was selected and fed through an ideal 70 Ohm resistor, which stands in for the series resistor at its high value, and the seven off channels held their inputs at 0.9 V. The figure is the -3 dB frequency of the AC gain from the source to out, against the gain at 1 kHz. The deck is ``doc/reports/bandwidth_range.sp``, run from the project root after ``make netlists`` as ``ngspice -b doc/reports/bandwidth_range.sp`` (ss, 27 C, high resistance and capacitance). The 85 C column is the same deck with ``.temp 85``.

2 Results
=========

The bandwidth at each input level is given in the following table.

======== ================== ==================
Input V  ss, 27 C (MHz)     ss, 85 C (MHz)
======== ================== ==================
0.0      411                400
0.3      416                405
0.6      391                370
0.8      294                272
0.9      154                170
1.0      38.6               89.0
1.1      72.1               126
1.2      154                183
1.5      261                260
1.8      278                275
======== ================== ==================

The least bandwidth lies near 1.0 V at both temperatures and is below the 100 MHz row of the specification, while the bench as defined at 0.9 V would pass. The case is listed as ``plan:case:bandwidth_range`` in ``signoff/pending`` until the bandwidth bench takes the least figure over the input range and the switch is sized against it.
