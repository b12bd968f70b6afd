=========================
Ossamux Design Review
=========================

1 Scope
=======

The plan of the input path was checked before any design work by reviewers who had no part in it and who worked concrete cases against the requirements alone. A second review of the plan added two cases. The bandwidth case was run again on the kit's models before it was entered, and the clamp case was worked by reading, because the kit's diode models hold no breakdown. Each fault is listed with its fix and with the test or run that covers it. A cover marked *to come* is not built yet and stands in ``signoff/pending``.

2 Findings
==========

The findings of the first review are listed in the following table, most serious first.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A channel ring around the nfet and pfet rings still closed around the devices when one inner ring had a gap, so the ring check passed a planted gap.
     - high
     - The ring check judges each ring alone. The bulk-switched channel nests the nfet's rings (finding B4), so tg_switch draws each of its six rings as a cell of its own (``ring_nbody``, ``ring_deep``, ``ring_substrate``, ``ring_pbody``, ``ring_ndummy``, ``ring_pdummy``), by which the check can name it.
     - drc, lvs and pex of tg_switch and mux_channel (existing). The ring check and the ring-gap fault (to come, with mux8).
   * - 2
     - The kit has no section for ss or ff transistors with high or low passives, so one ``.lib`` line per corner cannot build ss_hot, ss_cold or ff_hot. The tool's own ss sweep saw res_high_po 12 % and the MIM 10 % low.
     - high
     - The loader writes the transistor section and then includes the kit's resistor and capacitor parameter files of the corner.
     - The loader-against-signoff test (``tests/passives.test``), which runs one res_high_po and one cap_mim_m3_1 through the loader and through ``signoff sim`` at the four locked corners and holds them within 0.1 % (existing). The phase-skew bench writes its decks through the same loader (existing).
   * - 3
     - An nfet of 24 um² at L 0.18 gave a 40-sample sigma of 1.61 %, over the 1.5 % limit, and a 40-sample sigma has an 11 % standard error.
     - high
     - The nfet starts at 160/0.25, and the design target is 1.2 % true sigma, confirmed by 500 samples.
     - The sizing sweep, which holds the Pelgrom estimate of the channel difference to 1.2 % at tt and kept nfet 180/0.25 in 36 fingers at 1.16 % (existing, Switch Sizing, section 4). ``make check-equations`` runs 200 tt_mm samples of two tg_switch cells of the sizes file, whose fingers carry the kit's mult beside m, and reads 1.25 % against the equations' 1.16 % (existing). The ron_mismatch row on the mux8 schematic over 40 tt_mm samples, and ``make check-mismatch``, which holds the tool's own Monte Carlo to sign-off's sigma (existing, Bulk Switching, section 5). The 500-sample run (to come).
   * - 4
     - At the drawn finger width the nfet at L 0.18 leaks 11 to 21 pA/um, so the width that mismatch needs leaks 2.6 to 5.9 nA.
     - high
     - Both switch devices use L 0.25, drawn in 5 um fingers.
     - The sizing sweep, which runs each candidate's off leakage at ff_hot with 5 um fingers and their diffusion areas, 1.08 nA for the kept switch against its 1.7 nA share (existing, Switch Sizing, section 4). The leakage row at ff_hot (to come).
   * - 5
     - A driver of two inverters in series put one gate delay between the phases. The dummy on the early phase turned on while the main nfet was still closed, leaving about 22 fC (5.9 mV) on out.
     - high
     - gate_driver makes en through a pass gate and two inverters and en_b through three inverters, so both phases leave through the same two output stages.
     - phase-skew run on the gate_driver schematic, the extracted gate_driver and the switch gates of the extracted mux_channel at tt, ss_hot, ss_cold and ff_hot, worst 39.7 ps against 150 ps (existing, Gate Driver Phase Skew). Pedestal row at tt on the schematic (existing).
   * - 6
     - With a slow and cold pfet of about 250 um and half-size dummies, each off channel loads out with 0.45 to 0.7 pF, so the series resistor and Ron may total only 245 to 320 Ohm.
     - medium
     - The budget was worked again with these loads, and the dummy size is traded against bandwidth in the pedestal study.
     - The sizing sweep, which runs each candidate's off channel from out and holds the load on out to 6.5 pF, 5.07 pF at ss_hot for the kept switch (existing, Switch Sizing, section 4). The bandwidth row at ss_hot (to come).
   * - 7
     - check-loader compared the sample spread with a coefficient fitted through the same loader, so under the planted loader fault it read 0 >= 0 or divided by zero.
     - medium
     - The Pelgrom coefficient is read from the kit's models_global.spice. A zero estimate fails, and the check also asserts that two seeds differ and one seed repeats.
     - ``make check-loader``, a counted step of ``make test``, with its tests (``tests/loadercheck.test``, ``tests/pelgrom.test``), and the loader_param fault, under which it fails with "spread collapsed" (existing).
   * - 8
     - One-hot select with deselect before select at the pins still let the new pfet close 100 to 250 ps before the old nfet opened, and it ruled out the all-off state.
     - low
     - At most one select is high, with at least 1 ns between the old select falling and the new one rising.
     - energy bench and a break-before-make transient in the datasheet (to come).

3 Cases of the second review
============================

The second review gave the cases in the following table. Case 9 was run on the schematic (Bandwidth over the Input Range, section 2). Case 10 cannot be shown in simulation with the kit's models and was worked by reading.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - The bandwidth row is measured only at 0.9 V, yet near 1.0 V both switch devices are weak. Eight schematic channels (Wn 160/0.25, Wp 250/0.25, half-size dummies) on the MIM with 70 Ohm in series gave 154 MHz at 0.9 V but 38.6 MHz at 1.0 V at ss and 27 C, and 89 MHz at 1.0 V at ss and 85 C.
     - high
     - The bandwidth bench takes the least figure over the eight channels and inputs from 0 to 1.8 V, in 10 mV steps from 0.8 to 1.4 V, and the channel is bulk-switched (section 5).
     - ``benches/bandwidth.sp`` in sign-off at ss_hot (bandwidth row) and ss_cold (bandwidth_cold row), on the schematic until the layout exists: 207.3 and 182.8 MHz (existing, Bulk Switching, section 3).
   * - 10
     - A positive 2 kV HBM pulse on an input with vss grounded flows through the diode to vdd and has no return path, because the block holds no vdd-to-vss clamp and the plan leaves none to the chip.
     - high
     - None yet. The pad cell must either hold a rail clamp for 1.3 A or state the clamp that the chip must provide, with its largest voltage and bus resistance, in the pad cell study.
     - pad cell study (to come, listed as plan:case:esd_rail_clamp).

4 Review of the case changes
============================

The changes that answer cases 9 and 10 went to one more reviewer, who had only the requirements and the change, and who ran the switch again on the kit's models. Its clamp findings were worked out on paper, because the models hold no breakdown. Its findings are listed in the following table. None of them changes what is built so far, because the bandwidth bench, the sizing sweep and the pad cell are still to come, and each fix is carried by the rows named.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - With half-size dummies, out carries about 5 pF, and the least bandwidth over the input range at ss and 27 C stays near 35 to 42 MHz for any switch width, because the off-channel load grows with the switch. At ss and 85 C it is 95 MHz, or 82 MHz with junction capacitance. Without dummies a switch of two to three times the width reaches 104 MHz, or 85 MHz with junction capacitance.
     - high
     - The switch is bulk-switched (section 5). The plain 180 / 190 gate reads 29.1 MHz at ss_cold on the bench, and the bulk-switched 80 / 125 channel 182.8 MHz.
     - bandwidth and bandwidth_cold rows on the schematic (existing, Bulk Switching, section 3). The same rows on the extracted layout (to come).
   * - 12
     - The Ron budget was worked against 1 pF, while out carries 4.9 to 5.7 pF, so Ron can pass its row while the bandwidth fails.
     - high
     - The bandwidth budget takes the capacitor, seven off channels with their dummies at each input level and the selected channel.
     - The sizing sweep with the bodies tied, which runs each candidate's whole ossamux for its bandwidth (existing, Bulk-Switched Switch Sizing, section 3).
   * - 13
     - The least bandwidth lies in a notch at 1.01 to 1.03 V. A 0.1 V step reads 8 % high, and at ss and 85 C it reads 96.6 MHz against a true 95.2 MHz.
     - medium
     - The bench steps the input by 10 mV or less near the Ron peak, reports the level of the least figure, and a test shifts the grid.
     - ``benches/bandwidth.sp`` with its tests in ``tests/benches.test`` (existing).
   * - 14
     - At ss and -40 C the Ron peaks at 6.6 kOhm and the bandwidth falls to 5.6 MHz.
     - medium
     - None. The specification's corners run at 27 C and 85 C only, so -40 C is outside its range. The crossings report of the architecture names the temperature range it covers.
     - crossings report (to come).
   * - 15
     - The schematic netlists carry no diffusion areas and perimeters, so schematic runs leave out the junction capacitance and read optimistic (40.8 against 35.2 MHz at ss and 27 C).
     - medium
     - Schematic figures are marked as optimistic, and every row is judged on the extracted netlists. The sizing sweep must add the diffusion geometry of each finger.
     - The sizing sweeps of the plain and the bulk-switched gate, whose netlists carry the drawn diffusion of each finger (existing). Sign-off benches run on the extracted netlists (existing).
   * - 16
     - A failed AC measurement at low input levels, where the bandwidth passes 400 MHz, would leave no crossing. The 70 Ohm resistor reads 80 Ohm at high resistance.
     - low
     - The AC sweep runs to 10 GHz and a missing crossing fails the run. The series resistor is a res_high_po in the bench.
     - ``benches/bandwidth.sp``, whose pad cell holds the res_high_po resistor (existing).
   * - 17
     - A 21.6 um square MIM gives 0.946 pF at nominal, not 1 pF.
     - low
     - The top cell sizes the MIM for 1 pF at nominal, about 22.2 um square.
     - ossamux cell (to come).
   * - 18
     - The clamp case named only a positive pulse against vss. A negative pulse against vdd and a pulse from one input to another also return through a rail clamp, and the input-to-input pulse lands across two switches in series.
     - high
     - The pad cell study lists the positive and negative pulse against each rail and the input-to-input pulse, with the largest clamp voltage and bus resistance for each.
     - pad cell study (to come, plan:case:esd_rail_clamp).
   * - 19
     - The largest clamp voltage was not tied to what it protects. With vdd floating, a switch gate held at vss sees the clamp voltage, the bus drop (1.3 V for each Ohm) and a diode drop across its 4.1 nm oxide.
     - medium
     - The largest clamp voltage is derived from the limits of the 1.8 V mux devices, with a margin, and the limit is stated.
     - pad cell study (to come).
   * - 20
     - The case said nothing of the series resistor. Ahead of the diodes it would drop 91 V at 1.3 A. Behind them it carries the secondary current into the switch junctions.
     - medium
     - The primary diodes sit at the pad, and the resistor width is sized for the secondary current, with the switch junctions named as the secondary protection.
     - pad cell study (to come).

5 Bulk switching
================

Cases 9 and 11 were answered by a change of topology, the bulk-switched channel of the Ossamux Input Path Architecture, section 1.7. The main nfet sits in an isolated p-well and the main pfet in its own n-well, and small body switches tie both wells to the input while the channel is selected and to the rails while it is off. That change was reviewed once, by one reviewer who had the requirements and the whole plan, before any of it was built. Its four findings are listed in the following table, with the part of the schematic that answers each and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - With the bodies released 3 ns before the main devices turn off, the selected channel tracks as a plain gate for the last 3 ns. A 100 MHz sine of 50 mV near 1.0 V was sampled with a gain of 0.70 at ss and 27 C, against 0.905 with the release on the gate edge, while the AC bench still read 206 MHz.
     - high
     - The bodies go to the rails one stage after the main devices turn off. The dummies sit in wells of their own on the rails, and the main pfet's input-side strips are drawn twice as wide as its out-side strips (``pfet_out_ratio`` 0.5), so that the two well steps couple onto out through junctions of about equal size. The release-offset study later set the ratio to 1 and the dummies to 0.45 of the main devices (section 7).
     - ``tests/netlist.test`` (netlist-body-phases, netlist-bulk-bodies, netlist-bulk-pfet-sides) and the phase-skew run, which fails when a body phase does not trail its gate phase (existing). The pedestal row at tt on the schematic (existing). ``make sampled``, which holds the held gain at ss_hot and ss_cold to 0.707, and the release-offset study (existing, Bulk Switching, sections 4 and 6).
   * - B2
     - The old channel turned off at least 3 ns after its select fell, while the new channel turned on as soon as its select rose. With the pins at 1.6 and 0.2 V, 6.8 pC flowed between two inputs at ff and 85 C, and up to 18.6 pC at ss and 27 C.
     - high
     - The main gates follow the select through the same two output stages at both edges, and only the body phases trail them, by one inverter each.
     - ``make overlap``, the overlap bench at ff_hot and ss_cold with a 1 ns dead time, which must draw under 0.1 pC from the old pin, and its hand check on a copy whose new channel turns on 2 ns early (existing).
   * - B3
     - The bandwidth measured at 0.9 V passed a plain 80 / 125 gate at 131 MHz, though its least over the input range was 28 MHz at 1.02 V, so a mux whose body switches never close would pass the row.
     - high
     - The bandwidth bench takes the least over the eight channels and input levels from 0 to 1.8 V, in steps of 20 mV and of 10 mV from 0.8 to 1.4 V, with an AC sweep to 10 GHz. A sweep without a crossing fails the run.
     - ``benches/bandwidth.sp`` with its tests in ``tests/benches.test``, and the bodies_to_rails fault, which must fail the bandwidth row at ss_cold (existing).
   * - B4
     - The nfet now sits inside its body ring, the deep n-well ring and the substrate ring, so a ring check that asks only for some closed ring around each device passes a gap in the body ring.
     - medium
     - The ring check names each ring by the cell that draws it, judges it alone on its expected net, and pairs each device with the innermost ring of its tap type.
     - Each ring of the drawn tg_switch is a cell of its own (existing). The ring check with a gap planted in turn in each ring, and the ring-gap fault (to come, plan:check:rings and plan:fault:ring_gap, with mux8).

6 Review of the bulk-switched schematic
=======================================

The bulk-switched schematic as first written (cells, sizes, benches and the fault) went to one more reviewer, who had only the requirements and a description of the change. The reviewer wrote netlists of its own from that description, with ideal gate phases, an ideal 80 Ohm resistor and an ideal 1 pF load, ran them on the kit's models, and worked the ESD case by hand. Its findings are listed in the following table, most serious first. Finding B5 was also shown by the first run of the schematic here, before the review reported, as a gain of -0.21 dB at 1 kHz from in0 to out at ss_cold and 0.9 V.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B5
     - The two rail ties of the body switches sat in the wells that they switch, so the vss diffusion of the nfet tie was forward biased in the selected p-well above about 0.7 V, and the vdd diffusion of the pfet tie in the selected n-well below about 1.1 V. The selected pin drew 42 uA into vss at 0.9 V at tt and up to 100 uA at ss and 85 C. A Ron bench that reads the input-side current then reads 18 Ohm for a 59 Ohm channel.
     - high
     - The nfet rail tie sits in the substrate on vss and the pfet rail tie in an n-well on vdd. The ron bench reads Ron from the current into out.
     - ``make check-bodies``, a counted step of ``make test``, which holds the selected pin's current with out at the pin level under 10 nA at tt, ss_hot and ff_hot, and its test that applies ``tests/cases/rail_ties_in_wells.patch`` to a copy and must fail (existing).
   * - B6
     - The overlap bench supplies the 1 ns dead time itself, so it cannot fail while the gate driver has no break-before-make of its own. With the new select rising 0.3 ns before the old one fell, 0.70 pC flowed at ff and 85 C.
     - medium
     - The select contract of the block keeps the 1 ns dead time (Ossamux Input Path Architecture, section 1), and the datasheet is to state it. The overlap bench runs a copy whose new channel turns on 2 ns early, reads 3.8 to 5.0 pC there and holds it to the hand calculation, so the bench is shown to read an overlap when there is one.
     - ``make overlap`` (existing). The datasheet (to come, plan:view:datasheet).
   * - B7
     - The well steps at release did not cancel on the reviewer's netlists: 2.4 mV at tt and 0.9 V with the body phases switching against 0.16 mV with the bodies held on the input, 3.8 mV at 0.3 V and 4.1 mV at the sf corner.
     - medium
     - The out-side ratio of the pfet junction is to be set from the simulated pedestal over the input range, not from drawn areas, in the release-offset study, and checked again after extraction.
     - The pedestal row at tt on the schematic (existing). The release-offset study with the pedestal from 0.1 to 1.7 V, which found the ratio of little weight and set it to 1 (existing, Bulk Switching, section 4). The pedestal on the extracted layout (to come).
   * - B8
     - An ESD event into an unpowered block finds the switched wells floating behind body switches that are off, and the input-side junctions of the main devices open into those wells rather than into rail wells. No port names the deep n-well tie, and no rail clamp is named (hand estimate, not run).
     - medium
     - The pad cell report describes the path through the switched wells and the parasitic bipolar devices, and the rail clamp stays an open case. The deep n-well tie is on vdd in the layout of the bulk-switched channel.
     - Pad Cell report (existing, by reading only). The deep n-well ring of the drawn tg_switch is on vdd (existing, Channel Layout). plan:case:esd_rail_clamp and plan:case:esd_switched_wells (to come).
   * - B9
     - The words "gates close, then bodies tie" in the description of the change can be read as the gates turning off. A swap of ben and ben_b would tie a deselected channel's wells to its pin, and no fault planted it.
     - low
     - The reports say that the main devices turn on before the bodies are tied to the input, and turn off before the bodies go to the rails. The phase-skew run fails when a body phase does not trail its own gate phase at either edge.
     - The phase-skew run and its tests in ``tests/skew.test``, among them skew-body-phases-swapped, which applies ``tests/cases/body_phases_swapped.patch`` to a copy and must fail the trail check (existing).
   * - B10
     - The motivating figure of the change was said to be at the wrong temperature, because the reviewer's plain 180 / 190 gate read 140 MHz at ss and 27 C and 17 MHz at ss and -40 C.
     - low
     - Not borne out by the benches here, which carry the seven off channels, the pad cell and the kit's high-resistance and high-capacitance corner. See the Bulk Switching report for the plain gate's least bandwidth at ss_cold (27 C).
     - ``make bulk-runs`` (existing).

7 Review of the release-offset study
====================================

The point that the release-offset study chose (Bulk Switching, section 4) undoes the side ratio that finding B1 had set and first moved the main pfet to 130 um in 26 fingers. That change went to one more reviewer, who had only the requirements, a description of the change and the study's table. The reviewer ran decks of its own on the kit's models, with its own driver, well and pad models, and quoted differences between points rather than absolute figures. Its findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The point proposed was not the point simulated. The study ran the pfet of 125 um in 25 fingers, and 130 um in 26 fingers puts two more strips on out, which moved the pedestal by +2.1 mV at 0.9 V and by +2.7 mV at 0.1 V on the reviewer's decks.
     - medium
     - The pfet stays at 125 um in 25 fingers, and the final run of the study holds the chosen point exactly as the sizes file gives it.
     - ``make release-study`` (existing, Bulk Switching, section 4).
   * - R2
     - The reason given for an even finger count was false. After 25 main fingers the last strip lies on in, and the edge finger beyond it can sit on in at both sides, with no device between in and out.
     - low
     - The netlist writer gives each edge finger the net of its inner strip, so after an odd count that finger is written as xp_edge_in with both sides on in.
     - ``tests/netlist.test`` (netlist-bulk-edge-odd, netlist-nets-edges) (existing).
   * - R3
     - A pfet dummy of 0.4 of the main device was no whole finger plan, and each pfet dummy finger moves the pedestal at 1.7 V by about 1 mV.
     - low
     - Every point of the study is a whole finger plan, and the sizes file holds the chosen one exactly as the study ran it, 36 um in 8 fingers (nfet) and 56.25 um in 10 fingers (pfet).
     - ``make release-study`` and ``tests/release.test`` (release-variant-rows, release-variant-off-grid) (existing).
   * - R4
     - One written reason said that the gates close before the wells move at turn-on, which can be read as the wrong edge.
     - low
     - The reports say that at turn-on the main devices turn on before the wells are tied to the input.
     - Bulk Switching, section 4 (existing).

The reviewer also worked cases that held. At the proposed geometry the pedestal at 0.9 V moved from its tt value by +0.75 mV at ss_hot, -1.03 mV at ss_cold, +2.76 mV at ff_hot, +2.05 mV at sf and -1.84 mV at fs, so every corner stays inside 5 mV, with the least margin at fs (about 1.4 mV, by hand). The range ends were flatter than with half-size dummies at every corner. The least bandwidth at ss_cold rose from 181 to 197 MHz, the off leakage at ff_hot fell from 0.476 to 0.467 nA, and the gate energy of one select change fell from 2.07 to 1.98 pJ by hand, which still misses the 1 pJ stretch row. An added 2 fF from en to out moved the pedestal at 0.9 V by -1.18 mV, so about 5 fF of gate-to-out coupling that the layout leaves uncompensated would take the pedestal from -1.8 mV to the 5 mV row. That case stands as plan:case:pedestal_coupling until the pedestal row is met on the extracted layout.

The study was run again after the review with the edge finger on in, which moved the pedestal at 0.9 V by about -1 mV at every point. The share of 0.4 then read -2.95 mV at 0.9 V, so the point was taken by a written rule instead: the least worst pedestal over the range among the points that keep the pedestal at 0.9 V within half of the row. That rule picks a share of 0.45, at -1.87 mV (Bulk Switching, section 4).
