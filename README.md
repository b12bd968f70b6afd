# Ossamux

Ossamux is the analog input path of the SKY130 sensor chips and the Tcl tool that sizes, draws and characterises it. Eight input channels enter through ESD-protected pad cells, an 8:1 transmission-gate multiplexer connects the selected channel to the sampling node, and a 1 pF cap_mim_m3_1 capacitor holds the sample. The block runs from one 1.8 V supply.

## 1 Status

The bulk-switched channel (tg_switch with its body switches, and gate_driver with its trailing body phases), the pad cell, the eight-channel mux and the top cell exist as schematics, and sign-off holds them to the Ron, mismatch, bandwidth, pedestal and leakage rows and the energy stretch row through the benches in `benches/`. A numpy cross-check recomputes every bench's figures at tt from the waveforms of the same run. The release offset of the body phases, the pfet's side ratio and the dummy share were set by the release-offset study (Bulk Switching, section 4). The bulk-switched channel is drawn: tg_switch with its six rings, each a cell of its own, gate_driver, mux_channel and iso_nfet, one switch nfet finger in its isolated p-well, pass sign-off's drc, lvs and pex, and their extracted figures are given in the Channel Layout report. mux8, the pad cell and the top cell are not drawn yet. The plain gate stays as schematics for comparison runs. The tool's model loader, deck writer, ngspice runner and fixed-seed Monte Carlo are built, with the loader check, and so are the hand equations, their fitted parameters and the sizing sweep that sets the plain gate's switch rows of `cells/sizes.txt`. Every open item stands in `signoff/pending`, which `make test` prints.

## 2 Commands

The two commands for a new machine are given in the following table. Both expect the sky130A kit under `PDK_ROOT`, which defaults to `/opt/pdk` and is exported to Magic and ngspice. `make` stops with a message naming `PDK_ROOT` when no sky130A lies under it.

| Command     | Action                                                                                       |
|-------------|----------------------------------------------------------------------------------------------|
| `make`      | writes the netlists, builds every layout into `build/`, extracts them and runs the phase-skew characterisation |
| `make test` | builds every layout and netlist from source, runs the unit tests, the own checks, the cross-check with its tests and `signoff run signoff/ossamux.toml`, holds the tool's Monte Carlo to sign-off's mismatch sigma and prints `signoff/pending`; each step prints a line with its name as it starts, and the run ends on the sign-off verdict with the number of pending rows and then a line 'N passed, N failed', in which SIGNOFF OPEN is counted neither passed nor failed |

`.ci/run` installs the Debian packages the project uses and calls `make test`.

Further commands are given in the following table.

| Command                                      | Action                                                                   |
|----------------------------------------------|--------------------------------------------------------------------------|
| `make check-loader`                          | runs the loader check: 40 tt_mm samples of two identical nfet_01v8 and two identical pfet_01v8 against the Pelgrom estimate of the kit's coefficients, one seed run again, two seeds compared and a missing section asked for; the last line is `check-loader: pass` or names each broken rule |
| `make check-difftap`                         | runs the kit's rule difftap.11 (p+ tap at least 0.13 um from n-well), which signoff's DRC does not judge, with KLayout on every GDS in `build/gds`; the rule line and the layers it reads are taken from the kit's KLayout deck at each run, and a missing or empty folder, an unreadable GDS, a top cell not named like its file or a deck without the rule fails; the last line is `check-difftap: pass` or names each failing cell with its marker count and the centre of its leftmost marker in um |
| `tclsh bin/ossamux mc BENCH -figures NAMES`  | runs BENCH over fixed seeds on every core (`-samples`, `-first`, `-corner`, `-variation mismatch` or `global`, `-netlist`, `-workers`, `-out`) and prints each figure's count, mean, sigma, least and greatest; the samples go to `build/mc/BENCH/samples.csv`, which a run removes first and writes only when every sample is read |
| `make mc-speed`                              | the Monte Carlo benchmark against the forum thread's single-process reset loop; writes `doc/reports/mc_speed.rst`, which gives the core count and the worker count apart |
| `make skew`                                  | the phase skew and body trails of the gate_driver schematic and of the extracted gate_driver, each loaded by the tg_switch schematic, and at the switch gates of the extracted mux_channel, at tt, ss_hot, ss_cold and ff_hot; writes `build/skew/phase_skew.txt` |
| `tclsh bin/ossamux bench BENCH -netlist PATH -figures NAMES` | runs a sign-off bench through the tool's loader (`-corner tt,ss_hot`, `-workers`, `-out`) and prints each figure, which the bench must print exactly once a corner |
| `make check-bodies`                          | holds the current into the selected pin of the bulk-switched mux8, with out at the pin level, under 10 nA at tt, ss_hot and ff_hot |
| `make overlap`                               | the overlap bench at ff_hot and ss_cold, with its hand check on a copy whose new select rises 1 ns early |
| `make check-mult`                            | runs a fingered channel, the same channel as repeated fingers and a copy without mult over seeds 1 to 40; it fails at these seeds, as its row in `signoff/pending` says, because the two sigmas lie 1.570 apart against the 40-sample bound of 1.375 |
| `make bulk-runs`                             | the ron, bandwidth, pedestal and overlap benches on the bulk-switched and the plain gate at tt, ss_hot and ss_cold, into `build/bulk/figures.txt` |
| `make fit`                                   | fits the hand equations' parameters at the four corners from single-device runs and writes `lib/ossamux/fit_table.txt` |
| `make size`                                  | proposes the switch sizes from the equations, refines them in three sweep rounds on the schematic, and writes the switch rows of `cells/sizes.txt` and `doc/reports/sizing.rst` |
| `make sampled`                               | runs the sampled bench at ss_hot and ss_cold: the held gain of a 100 MHz sine at the input level of the least bandwidth must be at least 0.707 and lie within 5 % of the first-order gain of the bench's own AC bandwidth; the last line is `sampled: pass` or names each failure |
| `make check-mismatch`                        | runs the mismatch bench through the tool's Monte Carlo (seeds 1 to 40, tt_mm) on the mux8 schematic and holds its sigma to the one in the last sign-off report within three combined standard errors, and to the Pelgrom estimate with the bodies tied within 35 % |
| `make release-study`                         | runs the pedestal from 0.1 to 1.7 V at tt and the held gain at ss_hot and ss_cold for each release offset, pfet side ratio and dummy share of the study, into `build/release/figures.txt` |
| `make charge`                                | compares the pedestal at tt and 0.9 V with a charge balance worked from the fitted table, term by term, on copies of the netlist without dummies and without well steps |
| `make size-bulk`                             | the sizing sweep with both bodies tied to the input on the bulk-switched channel, with a bandwidth run of each candidate; writes `build/sizing_bulk/sizes.txt` and the generated `doc/reports/sizing_bulk.rst`, and never the sizes file |
| `make check-equations`                       | compares each hand equation with a single-device ngspice run at one point; the last line is `check-equations: pass` or names each point out of its tolerance |
| `make energy`                                | splits the energy of the select change from channel 0 to 1 at tt into its supply branches on a metered copy of the netlist, with the charge that each body switch passes into its well, and holds the branch sum to the supply and to the energy bench; writes `build/energy/energy.txt` |
| `make channel`                               | runs one channel, the extracted mux_channel (`build/extracted/mux_channel.spice`) beside its schematic, at ss_hot and ss_cold: the capacitance of an off channel on out, of each side of the selected channel and its Ron over the input, a hand estimate of each capacitance from the drawn junctions and wells, and the Elmore projection of the least bandwidth of mux8 on ossamux calibrated on the schematic's bandwidth bench; writes `build/channel/figures.txt`, takes about 2 minutes on two workers and ends on `channel: pass` or names each failure. `CHANNEL_OPTIONS="-netlist PATH -cell NAME"` runs another channel netlist |
| `make channel-restored`                      | `make channel` on a copy of the extracted mux_channel, written by `tclsh bin/ossamux restore-junctions NETLIST OUTPUT`, in which every dummy and edge finger, whose drain and source are one net, carries the second share of its diffusion that the extraction leaves out; writes `build/channel_restored/figures.txt` |
| `make crosscheck`                            | runs every bench at tt through the tool (mismatch over seeds 1 to 40) into `build/crosscheck` and recomputes each figure with numpy from the log and the wrdata file of the same run; prints each figure's difference and fails outside its tolerance, which `crosscheck/tolerances.py` lists with its reason |
| `make crosscheck-tests`                      | the cross-check's pytest suite on waveforms that its tests write |

`OSSAMUX_WORKERS` sets the number of ngspice workers of every subcommand, one thread each; without it there is one worker for each core, and no subcommand starts more workers than it has runs. `-figures` takes the figure names split by commas and without spaces (`-figures ron_delta_pct,ron0_ohm`), in `mc` and in `bench` alike. A bench for `mc` holds a title line, the circuit and at most one control block, and leaves the models, `.temp`, the supply `vdd`, the seeds and `reset` to the deck writer, which refuses a bench that sets them.

## 3 Tools

The project needs the tools in the following table on the machine. None of them is copied into the repository.

| Tool               | Use                                                         |
|--------------------|-------------------------------------------------------------|
| signoff            | the project's sign-off: DRC, LVS, extraction and the specification table |
| Magic 8.3          | layout scripts, extraction                                  |
| ngspice 45         | simulation, through the tool's runner and `signoff`        |
| Netgen, KLayout    | called by signoff, and KLayout by `make check-difftap`     |
| Tcl 8.6, tcllib    | the tool, the tests                                         |
| Python 3, numpy    | the cross-check, run as `/usr/bin/python3` (`PYTHON`)       |
| pytest             | the cross-check's tests                                     |
| nproc (coreutils)  | the default worker count                                    |
| sky130A            | the process kit, under `$PDK_ROOT`                          |

Only the last line SIGNOFF PASS of `signoff run` is a sign-off. SIGNOFF OPEN means that everything that failed is on the pending list, and the block is not signed off.

## 4 Repository

The folders are listed in the following table.

| Folder          | Contents                                                  |
|-----------------|-----------------------------------------------------------|
| `bin/`          | the `ossamux` command                                     |
| `lib/ossamux/`  | the Tcl package                                           |
| `cells/`        | the sizes file and the schematic netlists written from it |
| `layout/`       | Magic Tcl layout scripts                                  |
| `benches/`      | ngspice benches and the Monte Carlo benchmark             |
| `crosscheck/`   | the numpy cross-check of the bench figures                |
| `signoff/`      | sign-off configuration, locked limits and the pending list |
| `tests/`        | tcltest suites, the cross-check's pytest suite in `tests/crosscheck`, `tests/cases` and `tests/fixtures` |
| `doc/`          | design review and reports, of which `doc/reports/mc_speed.rst`, `doc/reports/sizing.rst` and `doc/reports/sizing_bulk.rst` are generated |

The schematic netlists in `cells/` are generated by `bin/ossamux netlist` from `cells/sizes.txt` and are committed beside their generator. The fitted table `lib/ossamux/fit_table.txt`, the switch rows of `cells/sizes.txt` and `doc/reports/sizing.rst` are generated by `make fit` and `make size`. `make test` runs both again into `build/`, and sign-off holds each committed file equal to the one just built.
