=========================
Channel Characterisation
=========================

1 Design
========

One mux channel (mux_channel, ports in, out, sel, vdd, vss) is run alone, once as the schematic and once as a given netlist, by default the rc extraction of the drawn channel. The bench ``benches/channel.sp`` holds the channel between two sources: vin on in, and vout on out in series with a B source that holds out 1 mV below in for the Ron sweep and stands at 0 V otherwise. Every figure is taken at ss_hot and ss_cold. The states of the bench are listed in the following table.

============ === ======================= ======================== ==============================
State        sel in                      out                      Figure
============ === ======================= ======================== ==============================
Ron          vdd swept 0 to 1.8 V, 10 mV 1 mV below in            1 mV over the current into out
off          vss 0.9 V, AC ground        level, AC drive          Im(I) / omega on out
selected in  vdd level, AC drive         level -+ 1 mV, AC ground Im(I) / omega on in
selected out vdd level, AC ground        level -+ 1 mV, AC drive  Im(I) / omega on out
============ === ======================= ======================== ==============================

The capacitances are read at 1, 10 and 100 MHz on levels from 0.2 to 1.6 V, in 10 mV steps from 0.8 to 1.4 V, and the figures use 10 MHz. The selected channel is read twice, with out 1 mV below in and 1 mV above it, and the figure is the mean of the two. With in and out at exactly the same level each main device takes its drain on one side or the other by the sign of rounding noise, and the kit's model splits the channel charge unevenly between its source and its drain. A single nfet of 5 / 0.25 with its body on its source read 8.74 fF on the side that the model took as its source and 6.06 fF on the other, and the channel read jumped by up to a quarter between neighbouring levels until the 1 mV drop fixed the sides.

``bin/ossamux channel`` (``make channel``) also runs the bandwidth bench on the schematic ossamux at the same corners, and from these figures it works a hand estimate of each capacitance (section 5) and a projection of the least bandwidth of mux8 on ossamux (section 4). The run writes ``build/channel/figures.txt`` and ends on ``channel: pass`` or names each failure. It fails when the off channel's capacitance changes by more than 1 % from 1 to 10 MHz at any level, when the greatest Ron that the bench picks is not the one that the tool picks from the same sweep, or when a simulated capacitance at 0.9 V lies more than 30 % from its hand estimate.

2 Runs
======

The runs of this report are listed in the following table. Every run used two ngspice workers (``OSSAMUX_WORKERS=2``).

=================================================================================================== ============= ==========================================================
Command                                                                                             Time          Figures
=================================================================================================== ============= ==========================================================
``make channel``                                                                                    1 m 50 s      sections 3 to 6, drawn mux_channel, after ``make extract``
``make channel CHANNEL_OPTIONS="-netlist build/extracted/plain_channel.spice -cell plain_channel"`` 2 m 0 s       sections 3 to 5, plain gate
``signoff sim signoff/ossamux.toml bandwidth --schematic --corner ss_cold`` (and ``ss_hot``)        47 s a corner section 4, the calibration
=================================================================================================== ============= ==========================================================

The plain channel was extracted with ``make netlists gds && signoff extract signoff/ossamux.toml plain_channel`` on the layouts of the plain gate, before the drawn bulk-switched channel replaced them in the build. Its schematic column is the bulk-switched mux_channel, as in every run. Of ``make channel``'s time, the two schematic runs take about 4 s each, each extracted run 45 to 60 s and each bandwidth run about 47 s.

3 Ron and capacitances
======================

Ron is given in the following table (run: ``make channel``, and the plain channel's run for the last two rows).

================= ======= ================== ====== ==============
Netlist           Corner  Greatest Ron (Ohm) At (V) At 0.9 V (Ohm)
================= ======= ================== ====== ==============
schematic         ss_hot  100.73             1.15   59.75
schematic         ss_cold 140.39             1.12   61.95
drawn mux_channel ss_hot  112.64             1.17   69.76
drawn mux_channel ss_cold 151.08             1.13   73.98
plain_channel     ss_hot  301.87             1.03   105.05
plain_channel     ss_cold 900.67             1.03   131.78
================= ======= ================== ====== ==============

The capacitance of one off channel on out is given in fF in the following table, by out level (same runs).

================= ======= ====== ====== ====== ====== ======
Netlist           Corner  0.2 V  0.9 V  1.1 V  1.13 V 1.6 V
================= ======= ====== ====== ====== ====== ======
schematic         ss_hot  271.05 293.69 316.12 317.03 330.75
schematic         ss_cold 268.72 270.07 294.94 297.62 326.14
drawn mux_channel ss_hot  310.57 334.99 357.55 358.46 371.76
drawn mux_channel ss_cold 308.71 311.71 336.71 339.40 367.63
plain_channel     ss_hot  632.28 647.75 663.00 660.52 655.18
plain_channel     ss_cold 628.71 607.34 622.03 622.22 647.91
================= ======= ====== ====== ====== ====== ======

The off channel is flat: over every level it reads within 0.002 % at 1 MHz and within 0.16 % at 100 MHz of its 10 MHz value.

The capacitances of the selected channel are given in fF in the following table, each side as the mean of the two drops with half their difference (same runs). The level of 1.13 V at ss_cold and of 1.15 V at ss_hot is the schematic's level of least bandwidth.

================= ======= ====== ============== =============== ======
Netlist           Corner  Level  In side        Out side        Sum
================= ======= ====== ============== =============== ======
schematic         ss_hot  0.9 V  359.59 +- 0.51 369.85 +- 14.56 729.45
schematic         ss_hot  1.15 V 358.74 +- 2.58 377.82 +- 4.78  736.56
schematic         ss_cold 0.9 V  342.25 +- 5.89 350.60 +- 14.94 692.85
schematic         ss_cold 1.13 V 357.65 +- 4.53 370.62 +- 2.73  728.27
drawn mux_channel ss_hot  0.9 V  407.65 +- 5.33 368.58 +- 18.55 776.23
drawn mux_channel ss_hot  1.15 V 416.65 +- 7.04 387.69 +- 8.09  804.33
drawn mux_channel ss_cold 0.9 V  387.06 +- 0.86 353.16 +- 20.05 740.21
drawn mux_channel ss_cold 1.13 V 422.30 +- 8.04 388.46 +- 4.84  810.77
================= ======= ====== ============== =============== ======

``build/channel/figures.txt`` gives the other levels. The selected bulk-switched channel is not flat at mid-rail. Its in side reads up to 58 % away from its 10 MHz value at 1 MHz (at 0.6 to 0.8 V) and up to 32 % away at 100 MHz (near 0.9 V), and its out side up to 17 %. The body ties follow the input at DC but not at these frequencies. The pfet tie has a conductance of 22 nS at 0.5 V, 29 uS at 0.9 V and 534 uS at 1.5 V, and the nfet tie 1.07 mS at 0.5 V, 6.7 uS at 1.2 V and 3.5 nS at 1.5 V (schematic, ss_cold). Each well therefore lags the input with a time constant of nanoseconds near the level where its tie turns off, and the coupling through the out-side junctions and the gate-to-body capacitance changes with frequency. At 100 MHz the n-well followed the input with a magnitude of 0.27 at 0.9 V, and the p-well with 0.57 at 1.2 V. The plain channel, whose bodies sit on the rails, is flat within 0.17 %.

4 Bandwidth projection
======================

The projection is an Elmore estimate of mux8 on ossamux. The pad resistor (Pad Cell, section 3) drives the selected channel's in side and, through Ron, out, which carries the MIM, seven off channels and the selected channel's out side.

    tau = R_pad (C_in + C_total) + Ron C_total,  C_total = C_mim + 7 C_off + C_out,  f = 1 / (2 pi tau)

The MIM is the kit's area law at the corner, ca (22.2 um + dw)^2, which is 999.0 fF at nominal capacitance and 1123.4 fF at high. The bandwidth bench on the schematic read 192.94 MHz at 1.13 V at ss_cold and 219.12 MHz at 1.15 V at ss_hot, both through the tool's loader and through ``signoff sim``. The calibration ratio is the bench's figure over the schematic's projection at the bench's level. The projections are given in the following table in MHz (run: ``make channel``, and the plain channel's run).

================= ======= ====== ============= ========== ========== ======
Netlist           Corner  Level  What          Projection Calibrated Ratio
================= ======= ====== ============= ========== ========== ======
schematic         ss_hot  1.15 V bench's level 210.79     219.12     1.0395
schematic         ss_cold 1.13 V bench's level 185.51     192.94     1.0401
drawn mux_channel ss_hot  1.17 V greatest Ron  183.83     191.09
drawn mux_channel ss_hot  1.15 V bench's level 184.03     191.31
drawn mux_channel ss_cold 1.13 V greatest Ron  162.74     169.26
plain_channel     ss_hot  1.03 V greatest Ron  62.17      64.63
plain_channel     ss_hot  1.15 V bench's level 95.82      99.60
plain_channel     ss_cold 1.03 V greatest Ron  26.41      27.47
plain_channel     ss_cold 1.13 V bench's level 59.31      61.69
================= ======= ====== ============= ========== ========== ======

The Elmore estimate reads 4 % under the bench on the schematic at both corners. On the drawn channel the least projection over the bench's levels falls at 1.16 V at ss_hot (191.06 MHz calibrated) and at 1.13 V at ss_cold, so the drawn channel is projected at 169 MHz at ss_cold and 191 MHz at ss_hot, against the 100 MHz row. Of the 24 MHz lost at ss_cold, the off channels carry 42 fF each more than on the schematic, the selected in side 65 fF more, and Ron at 1.13 V is 151 Ohm against 140 Ohm. The projection holds every capacitance at its 10 MHz value, which section 3 shows is not the value at the bandwidth for the selected channel's in side.

5 Hand estimate
===============

Each capacitance at 0.9 V is worked by hand from the netlist's device lines and capacitors. A net moves with the driven node or sits at AC ground. While the channel is selected and in is driven, the switched wells (the body nets that are not rails) move with in. The terms are the following.

- Junctions: every drain or source on a moving net whose body does not move, or on a still net whose body moves, at its reverse bias. The area, the side perimeter (ps less w, as the kit's perimeter model takes it) and the gate edge come from ad, as, pd, ps and w, and the capacitance per area and length from the kit's cj, cjsw, cjswg, mj and pb of nfet_01v8 and pfet_01v8 at the corner and temperature, read from the model cards of the corner's section.
- Overlaps: (cgso + cf) w for each moving drain or source.
- Channel: half of Cox w l to each moving side, times the inverted share 1 / (1 + exp(-(Vgs - Vt) / (2 n kT/q))) with Cox, Vt and n from the fitted table.
- Gate to body: Cox w l (1 - share) (n - 1) / n where the body moves.
- Wiring: the netlist's capacitors between a moving and a still net.
- Wells: the isolated p-well (deep n-well 64/18 clear of n-well 64/20) and the n-well of the main pfet, measured from ``build/gds/tg_switch.gds`` with KLayout, at Magic's 0.12 fF/um2. Magic's value is used because it is the one that the extraction writes and the simulation sees. The netlist's own well capacitors are set aside for these, and the kit's well diodes are given beside them.

The hand estimates are given in fF in the following table with the simulated figures (run: ``make channel``). Each must lie within 30 % of its hand estimate, which a factor of 2 in either sense leaves.

================= ======= ============ ====== ========= =====
Netlist           Corner  Node         Hand   Simulated Ratio
================= ======= ============ ====== ========= =====
schematic         ss_hot  off          249.04 293.69    1.179
schematic         ss_hot  selected in  348.46 359.59    1.032
schematic         ss_hot  selected out 364.59 369.85    1.014
schematic         ss_cold off          227.53 270.07    1.187
schematic         ss_cold selected in  355.18 342.25    0.964
schematic         ss_cold selected out 331.25 350.60    1.058
drawn mux_channel ss_hot  off          290.35 334.99    1.154
drawn mux_channel ss_hot  selected in  431.16 407.65    0.945
drawn mux_channel ss_hot  selected out 404.64 368.58    0.911
drawn mux_channel ss_cold off          269.17 311.71    1.158
drawn mux_channel ss_cold selected in  438.08 387.06    0.884
drawn mux_channel ss_cold selected out 371.77 353.16    0.950
plain_channel     ss_hot  off          556.83 647.75    1.163
plain_channel     ss_hot  selected in  390.35 414.42    1.062
plain_channel     ss_hot  selected out 556.83 569.13    1.022
plain_channel     ss_cold off          518.63 607.34    1.171
plain_channel     ss_cold selected in  352.74 388.27    1.101
plain_channel     ss_cold selected out 518.63 544.61    1.050
================= ======= ============ ====== ========= =====

The off channel reads 15 to 19 % above its hand estimate on every netlist. At 0.9 V both dummies are near their thresholds (the nfet dummy's inverted share is 0.59 and the pfet dummy's 0.10 at ss_cold), so the channel term is the least certain one, and the hand estimate leaves out the gate-to-body capacitance of the dummies, whose bodies sit on the rails.

6 Wells
=======

The wells of ``build/gds/tg_switch.gds`` are given in the following table (run: ``make channel``).

=========== ========== ============== ===================
Well        Area (um2) Perimeter (um) At 0.12 fF/um2 (fF)
=========== ========== ============== ===================
deep n-well 156.022    51.160         18.72
p-well      107.570    42.920         12.91
pbody       135.782    50.720         16.29
=========== ========== ============== ===================

The extracted netlist carries 38.80 fF from the switched wells to the rails, against 29.20 fF from the drawn areas at Magic's value. The kit's well diodes give 86.84 fF at ss_cold and 88.66 fF at ss_hot at the bias of 0.9 V, because the p-well to deep n-well diode (sky130_fd_pr__model__parasitic__diode_pw2dn) has 0.46 fF/um2 at 0 V at ss, almost four times Magic's 0.12 fF/um2. With the kit's diodes the selected in side would carry about 50 fF more, which lowers the projection at ss_cold by about 0.5 %.

7 Open items
============

- The bench figures at 182.8 MHz (ss_cold) and 207.3 MHz (ss_hot) belong to the half-size dummies of an earlier point. The committed sizes read 192.94 and 219.12 MHz, which section 4 uses.
- The selected channel's capacitance at the bandwidth is not its 10 MHz value (section 3), so the calibration ratio of the schematic carries the difference. The ratio need not hold on a layout whose wells carry more capacitance.
- ``.options klu`` made the Ron sweep of the extracted plain channel fall back to gmin and source stepping at 95 of 181 points, give one negative Ron and take 5 m 16 s, against 11 s without it, so the bench does not set it.
