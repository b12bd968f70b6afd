==============
Channel Layout
==============

1 Design
========

mux_channel is the drawn channel of the multiplexer: the bulk-switched tg_switch and its gate_driver, drawn by the project's own Magic Tcl (``layout/tg_switch.tcl``, ``layout/gate_driver.tcl`` and ``layout/mux_channel.tcl``) from ``cells/sizes.txt``. Every size is read from that file, so a change of sizes needs no edit of the scripts.

tg_switch holds four blocks. The main nfet row (16 fingers of 5 um and an edge finger at each end, L 0.25) lies with its body tie in the isolated p-well, closed by a p-tap ring on nbody. A deep n-well under that well is closed by an n-tap ring on vdd in an n-well band over its edge, and a substrate ring on vss surrounds both. Beside it lie the nfet dummies (8 fingers of 4.5 um) with the nfet rail tie, in the substrate inside a p-tap ring on vss. The main pfet row (25 fingers of 5 um between edge fingers) lies with its body tie in an n-well of its own, closed by an n-tap ring on pbody, and beside it the pfet dummies (10 fingers of 5.625 um) with the pfet rail tie in an n-well ring on vdd. No rail tie sits in the well that it switches (Ossamux Design Review, finding B5).

The in and out buses run on metal2 along each row, with a via column on every strip of their net, and two metal3 verticals join the nfet and pfet rows. The out buses continue on metal2 to the dummy rows. Four phase tracks on metal2 run above the blocks, and a metal3 drop from each track reaches every gate bar and body-switch gate of its phase: en the main nfet and the pfet dummies, en_b the main pfet and the nfet dummies, ben the nfet tie and the pfet rail tie, ben_b the nfet rail tie and the pfet tie. Each of en and en_b has one long drop into the far block and one short drop. The nfet edge gates reach the substrate ring on metal2. The pfet edge gates join a vdd bus across the gap between the blocks, which ties the deep n-well ring to the pfet dummies' ring. nbody and pbody reach their rail ties on metal2. gate_driver lies above the tracks, and a metal3 drop joins each of its phase pins to its track.

Each ring is a cell of its own, so that the ring check of the multiplexer can name every ring by the cell that draws it. The cells are listed in the following table, with their sizes from the GDS that ``make gds`` built on 2026-12-26.

============== ============================================================== =================
Cell           Contents                                                       Size (um)
============== ============================================================== =================
ring_nbody     p-tap ring on nbody around the main nfet row and its tie       13.07 x 7.57
ring_deep      deep n-well, n-well band and n-tap ring on vdd                 16.34 x 10.84
ring_substrate p-tap ring on vss around the deep n-well                       18.07 x 12.57
ring_pbody     n-well and n-tap ring on pbody around the main pfet row        17.68 x 7.68
ring_ndummy    p-tap ring on vss around the nfet dummies and rail tie         7.57 x 7.07
ring_pdummy    n-well and n-tap ring on vdd around the pfet dummies           8.68 x 8.18
tg_switch      the four blocks, the rings, buses, tracks and drops            27.825 x 27.45
gate_driver    both gate phases and both body phases                          13.965 x 8.48
mux_channel    tg_switch and gate_driver                                      30.90 x 36.93
iso_nfet       one main nfet finger with the three rings of the nfet          7.57 x 12.57
============== ============================================================== =================

iso_nfet is the smallest piece of the design, and it was taken through sign-off before tg_switch was drawn. It stays in the sign-off list, because it shows the isolated p-well on a cell whose body is a port of its own.

The rules that bind the deep n-well are the n-well band over its edge (0.4 um outside and 1.03 um inside, Magic's nwell.5a), 4.5 um from the deep n-well to any other n-well (nwell.7), which sets the gap between the nfet and pfet blocks, and 6.3 um between deep n-wells, which the multiplexer's channel pitch must keep. Magic rebuilds the p-well on reading the GDS from the taps and the diffusion, grown by 0.13 um, and closes gaps under 0.84 um only. Every gap between a row or tie and the body ring is therefore held under 1 um, so that the well under the devices and the well under the ring are one net.

2 Sign-off
==========

``signoff run signoff/ossamux.toml`` on 2026-12-26 passed drc, lvs and pex on iso_nfet, tg_switch, gate_driver and mux_channel. Its figures are given in the following table.

=========== ======= ============================== ============================================
Cell        drc     lvs                            pex
=========== ======= ============================== ============================================
iso_nfet    pass    1 device, 6 ports              17.49 fF and 28 resistors of wiring
tg_switch   pass    11 devices, 8 ports            175.3 fF and 2295 resistors of wiring
gate_driver pass    16 devices, 7 ports            37.32 fF and 976 resistors of wiring
mux_channel pass    27 devices, 5 ports            219.3 fF and 3098 resistors of wiring
=========== ======= ============================== ============================================

The isolated p-well is extracted as a net of its own. In ``build/extracted/mux_channel.spice``, written by ``make extract``, the 16 main nfet fingers, the two edge fingers and the nfet tie have their bodies on xswitch_nbody, and the nfet dummies and rail tie on vss. The fault nfet_body_on_vss puts the main nfet's body on vss in the schematic, and lvs fails on it, as sign-off's faults check shows.

Sign-off's drc holds no rule difftap.11 (a p+ tap at least 0.13 um from an n-well). A p-tap strip 4 um long, 0.12 um from an n-well that holds its own tap, was drawn by ``klayout -zz -r tests/cases/difftap_long_strip.py -rd cellname=long_near -rd gap=0.12 -rd out=/tmp/dt2/long_near.gds`` and passed ``signoff run CONFIG --only drc`` with a configuration that lists it as a cell, while ``tclsh bin/ossamux check-difftap -gds /tmp/dt2/g`` flagged it. Sign-off catches such a tap only where the p-well that Magic grows around it breaks an n-well rule as well. A substrate ring of iso_nfet 0.12 um from the deep n-well band (``tests/cases/difftap_ring_gap.patch``) was caught by sign-off's Magic rules through nwell.5a and by ``make check-difftap``. The own check ``make check-difftap``, a counted step of ``make test``, runs the kit's rule on every built GDS, and the row plan:tool:difftap_11 of ``signoff/pending`` stays open.

3 Junctions and wells
=====================

The drawn junctions of in and out equal the schematic's ad, as, pd and ps exactly. ``tests/netlist.test`` (netlist-layout-junctions) holds them within 0.2 % for the project's sizes and for a pfet whose out-side strips are half its input-side strips, from the node records of Magic's extraction of tg_switch. The extracted netlist that sign-off writes does not carry all of them. A device whose drain and source are one net, which every dummy finger and edge finger is, gets the drain's share of its diffusion and as=0, ps=0. The following table gives the junctions of one tg_switch from ``cells/tg_switch.spice`` and from sign-off's netlist ``build/signoff/ossamux/netlists/tg_switch.spice``.

===== ==== ======================== ======================== =========================
Net   Type Schematic and drawn,     Extracted,               Missing from the
           area (um2) / perim. (um) area (um2) / perim. (um) extracted netlist (um2)
===== ==== ======================== ======================== =========================
in    n    11.77 / 89.05            11.77 / 89.05            0
in    p    20.77 / 156.42           19.34 / 145.85           1.43
out   n    26.83 / 202.24           19.02 / 143.36           7.82
out   p    37.01 / 277.79           27.62 / 207.54           9.39
===== ==== ======================== ======================== =========================

Every figure that sign-off and the tool take from an extracted netlist therefore misses these junctions, which section 5 prices on out. The row plan:tool:pex_junctions of ``signoff/pending`` stays open until the extraction or a netlist of the project's own carries them.

The extraction gives the well junctions as fixed capacitors, with no diode. The extracted tg_switch carries 16.7 fF from nbody to vdd (the isolated p-well to the deep n-well), 18.8 fF from pbody to vss (the pfet's own n-well to the substrate) and 37.4 fF from vdd to vss (the deep n-well and the pfet dummies' n-well to the substrate). The extracted netlist therefore holds no junction leakage of the switched wells and no forward bias of them, and the leakage and ESD cases must take those from the schematic and the pad cell study. It also carries 34.8 fF from in to out, from the interleaved source and drain strips with their contacts, li and metal1, which the schematic does not carry.

4 Phase skew and body trails
============================

The extracted gate_driver and the switch gates of the extracted mux_channel were timed at tt, ss_hot, ss_cold and ff_hot by ``make skew`` (Gate Driver Phase Skew, sections 4 and 5). The worst skew at the switch gates is 39.7 ps against the budget of 150 ps, and the main nfet opens 31 to 40 ps before the main pfet at every corner. Every body phase trails its own gate phase at both edges and at every corner: by at least 25.3 ps at the extracted driver's outputs and by at least 41.5 ps at the body-switch gates, both for ben_b at ff_hot with sel falling.

5 Capacitance, Ron and projected bandwidth
==========================================

One channel was run alone at ss_hot and ss_cold by ``make channel`` on 2026-12-26, once as the mux_channel schematic and once as the extracted ``build/extracted/mux_channel.spice``. ``make channel-restored`` ran the same bench on a copy of the extracted netlist whose dummies and edge fingers carry both shares of their diffusion (``tclsh bin/ossamux restore-junctions``), which prices the junctions of section 3. The bench, the states that it holds and the method are given in the Channel Characterisation report, and the figures below come from ``build/channel/figures.txt`` and ``build/channel_restored/figures.txt``. Capacitances are read at 10 MHz. An off channel has sel low and in at 0.9 V, with out at the level. The selected channel has sel high, and each side is read while the other is held 1 mV away at the level by an AC-grounded source. The level of 1.15 V at ss_hot and 1.13 V at ss_cold is the schematic's level of least bandwidth.

The capacitance of one off channel on out is given in fF in the following table, with the hand estimate at 0.9 V from the drawn junctions (as the restored netlist carries them), the overlaps, the channel share, the netlist's wiring and the drawn wells.

========= =========== ========= ============ ========= ============ =========== ======
Corner    Out level   Schematic Extracted    Restored  Hand, drawn  Restored /  Hand /
                                                       junctions    extracted   rest.
========= =========== ========= ============ ========= ============ =========== ======
ss_hot    0.9 V       293.7     335.0        351.5     306.8        1.049       0.873
ss_hot    1.15 V      317.4     358.8        375.2
ss_cold   0.9 V       270.1     311.7        327.8     285.3        1.052       0.870
ss_cold   1.13 V      297.6     339.4        355.4
========= =========== ========= ============ ========= ============ =========== ======

The drawn off channel puts 41 to 42 fF more on out than its schematic. Of that, 56.9 fF is wiring that the schematic does not carry, among it the 34.8 fF from in to out, which reaches out through every off channel's input, and the extraction's junctions are 15 to 16 fF lighter than the schematic's. Restored, the drawn junctions add 16 to 17 fF to each off channel. The off channel reads within 0.16 % of its 10 MHz value from 1 to 100 MHz at every level.

The capacitances of the selected channel at the schematic's level of least bandwidth are given in fF in the following table, each as the mean of the two holds with half their difference.

========= ======= ========================= ========================= =========================
Corner    Side    Schematic                 Extracted                 Restored
========= ======= ========================= ========================= =========================
ss_hot    in      358.7 +- 2.6              416.7 +- 7.0              421.5 +- 7.4
ss_hot    out     377.8 +- 4.8              387.7 +- 8.1              404.9 +- 8.5
ss_cold   in      357.7 +- 4.5              422.3 +- 8.0              426.8 +- 8.4
ss_cold   out     370.6 +- 2.7              388.5 +- 4.8              405.3 +- 5.3
========= ======= ========================= ========================= =========================

The in side grows by 58 to 65 fF, mostly from the wiring and the switched wells, which follow in while the channel is selected. The extraction gives the wells 38.8 fF as fixed capacitors, while the kit's well diodes at the same areas and bias give 86.8 fF at ss_cold (Channel Characterisation, section 6), so the in side of the drawn channel is about 48 fF heavier than the extracted netlist shows. At 0.9 V and ss_cold the simulated in and out sides of the restored channel lie at 0.88 and 0.95 times their hand estimates. The selected channel is not flat in frequency near mid-rail, because the body ties are weak where each turns off, so its 10 MHz figures are an estimate of what the bandwidth sees (Channel Characterisation, section 3).

Ron of the channel over the input range is given in the following table, in Ohm.

========= ============================ ============================ ================== ==================
Corner    Greatest, schematic          Greatest, extracted          At 0.9 V,          At 0.9 V,
                                                                    schematic          extracted
========= ============================ ============================ ================== ==================
ss_hot    100.7 at 1.15 V              112.6 at 1.17 V              59.8               69.8
ss_cold   140.4 at 1.12 V              151.1 at 1.13 V              62.0               74.0
========= ============================ ============================ ================== ==================

The wiring adds 10 to 12 Ohm at the peak and at 0.9 V, and the peak moves by 20 mV at most.

The least bandwidth of mux8 on ossamux is projected by hand from these figures with an Elmore estimate, tau = R_pad (C_in + C_total) + Ron C_total, where C_total holds the 1 pF MIM at the corner's capacitance (1123.4 fF at high capacitance), seven off channels and the selected channel's out side, and R_pad is the pad resistor (93.1 Ohm at ss_hot and 90.6 Ohm at ss_cold). The estimate reads 4 % under the bandwidth bench on the schematic at both corners, and each projection is scaled by that ratio. The schematic's least bandwidth is now 192.9 MHz at ss_cold and 219.1 MHz at ss_hot (``signoff sim signoff/ossamux.toml bandwidth --schematic --corner ss_cold``, and ss_hot), against the 182.8 and 207.3 MHz that stood before the release-offset study set the dummies to 0.45 of the main devices. The projections are given in MHz in the following table.

========= ===================== ===================== ===================== =====
Corner    Schematic (bench)     Extracted             Restored              Row
========= ===================== ===================== ===================== =====
ss_hot    219.1                 191.3                 185.4                 100
ss_cold   192.9                 169.3                 164.0                 100
========= ===================== ===================== ===================== =====

The drawn channel is therefore projected at 164 MHz at ss_cold and 185 MHz at ss_hot with its drawn junctions, over the bandwidth row of 100 MHz, and the channel can be tiled into mux8. The well diodes that the extraction leaves out would take about 0.5 % more. The projection holds every capacitance at its 10 MHz value and takes neither the mux8 tiling nor the top cell's routing, so it is to be read against the extracted mux8 and ossamux when they exist.

6 Area
======

mux_channel takes 30.90 x 36.93 um, or 1141.1 um2 in sign-off's figure, against the 900 um2 that the area budget of the architecture gives each of the eight channels (7200 um2 in all). tg_switch takes 763.8 um2 and gate_driver 118.4 um2. The gap of 4.5 um between the deep n-well and the pfet's n-well and the second column of dummy blocks take most of the excess. Eight channels at this size take 9129 um2, 1929 um2 over their share, and the overrun stands on the row plan:spec:area of ``signoff/pending``.
