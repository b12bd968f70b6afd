# ----------------------------------------------------------------------------
# Makefile    Build, characterise and sign off the input path
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PYTHON   ?= /usr/bin/python3

# Magic's rc file and the model decks find the kit through PDK_ROOT, and the
# rc file falls back to a path built into the kit when it is not exported.
export PDK_ROOT
ifneq ($(filter-out clean,$(or $(MAKECMDGOALS),all)),)
ifeq ($(wildcard $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc),)
$(error PDK_ROOT is '$(PDK_ROOT)', which holds no sky130A; set PDK_ROOT to the folder that holds sky130A)
endif
endif

MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIGNOFF  := signoff/ossamux.toml
SIZES    := cells/sizes.txt
LIB      := $(wildcard lib/ossamux/*.tcl)
CELLS    := iso_nfet tg_switch gate_driver mux_channel mux8 pad_cell ossamux \
            plain_switch plain_driver plain_channel

NETLISTS := $(CELLS:%=build/cells/%.spice)
GDS      := build/gds/iso_nfet.gds build/gds/gate_driver.gds build/gds/tg_switch.gds \
            build/gds/mux_channel.gds
SWITCH   := layout/tg_switch.tcl layout/rings.tcl layout/common.tcl

# a rule that fails leaves no output behind to pass as up to date
.DELETE_ON_ERROR:

.PHONY: all netlists gds check-difftap extract skew check-loader mc-speed fit size check-equations \
	rebuilt-sizing check-mult check-bodies overlap sampled check-mismatch \
	charge release-study size-bulk bulk-runs energy channel channel-restored crosscheck crosscheck-runs \
	crosscheck-tests test unit signoff clean

all: netlists gds skew

# ----------------------------------------------------------------------------
# Netlists and layouts
# ----------------------------------------------------------------------------

netlists: $(NETLISTS)

$(NETLISTS) &: $(SIZES) $(LIB) bin/ossamux
	tclsh bin/ossamux netlist $(SIZES) build/cells

gds: $(GDS)

build/gds/gate_driver.gds: layout/gate_driver.tcl layout/common.tcl $(SIZES) $(LIB)
	@mkdir -p build/log
	rm -f $@
	$(MAGIC) layout/gate_driver.tcl </dev/null >build/log/gate_driver.log 2>&1 || (tail -20 build/log/gate_driver.log; exit 1)
	test -s $@

build/gds/iso_nfet.gds: layout/iso_nfet.tcl $(SWITCH) $(SIZES) $(LIB)
	@mkdir -p build/log
	rm -f $@
	$(MAGIC) layout/iso_nfet.tcl </dev/null >build/log/iso_nfet.log 2>&1 || (tail -20 build/log/iso_nfet.log; exit 1)
	test -s $@

# The channel script draws tg_switch and places it with the driver.
build/gds/tg_switch.gds build/gds/mux_channel.gds &: layout/mux_channel.tcl $(SWITCH) \
		build/gds/gate_driver.gds $(SIZES) $(LIB)
	@mkdir -p build/log
	rm -f build/gds/tg_switch.gds build/gds/mux_channel.gds
	$(MAGIC) layout/mux_channel.tcl </dev/null >build/log/mux_channel.log 2>&1 || (tail -20 build/log/mux_channel.log; exit 1)
	test -s build/gds/tg_switch.gds
	test -s build/gds/mux_channel.gds

# signoff's DRC does not judge the kit rule difftap.11, so the rule is taken
# from the kit's KLayout deck and run on every GDS in build/gds
check-difftap: gds
	tclsh bin/ossamux check-difftap

# ----------------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------------

extract: netlists gds
	signoff extract $(SIGNOFF) gate_driver mux_channel

skew: extract
	tclsh bin/ossamux skew

# ----------------------------------------------------------------------------
# Model loader
# ----------------------------------------------------------------------------

check-loader:
	tclsh bin/ossamux check-loader

mc-speed:
	tclsh benches/mc_speed.tcl

# ----------------------------------------------------------------------------
# Hand equations and sizing
# ----------------------------------------------------------------------------

# fit and size rewrite committed files: the fitted table, the switch rows of
# the sizes file and the sizing report
fit:
	tclsh bin/ossamux fit lib/ossamux/fit_table.txt

size:
	tclsh bin/ossamux size

check-equations:
	tclsh bin/ossamux check-equations

# the same runs into build/, for the committed copies to be compared with
rebuilt-sizing:
	tclsh bin/ossamux fit build/fit/fit_table.txt -out build/fit/runs
	tclsh bin/ossamux size -write build/sizing/sizes.txt -report build/sizing/sizing.rst

# the sizing sweep with both bodies tied to the input, on the bulk-switched
# channel: kept sizes into build/sizing_bulk/sizes.txt and the generated
# report doc/reports/sizing_bulk.rst
size-bulk:
	tclsh bin/ossamux size -body input

# ----------------------------------------------------------------------------
# Bulk-switched channel on the schematic
# ----------------------------------------------------------------------------

check-mult:
	tclsh bin/ossamux check-mult

check-bodies: netlists
	tclsh bin/ossamux check-bodies

overlap: netlists
	tclsh bin/ossamux overlap

# held gain of a 100 MHz sine at ss_hot and ss_cold, with its hand check
sampled: netlists
	tclsh bin/ossamux sampled

# the mismatch bench through the tool's Monte Carlo, against the sigma of
# the last sign-off run
check-mismatch: netlists
	tclsh bin/ossamux check-mismatch

# hand charge balance of the pedestal at tt and 0.9 V against copies of
# the netlist, into build/charge
charge:
	tclsh bin/ossamux charge

# release offset, pfet side ratio and dummy share against the pedestal over
# the input range and the held gain, into build/release
release-study:
	tclsh benches/release_study.tcl

# ron, bandwidth and pedestal of the bulk-switched and the plain gate at
# tt, ss_hot and ss_cold, into build/bulk/figures.txt
bulk-runs: netlists
	tclsh benches/bulk_runs.tcl

# energy of one select change by supply branch, and the charge that the
# switched wells draw from the pins, at tt into build/energy
energy: netlists
	tclsh bin/ossamux energy

# capacitance, Ron and bandwidth projection of one channel, the extracted
# mux_channel beside its schematic, into build/channel/figures.txt; another
# netlist is given as CHANNEL_OPTIONS="-netlist PATH -cell NAME"
channel: extract
	tclsh bin/ossamux channel $(CHANNEL_OPTIONS)

# the same runs on a copy of the extracted channel whose dummies and edge
# fingers carry both shares of their diffusion, into build/channel_restored
channel-restored: extract
	tclsh bin/ossamux restore-junctions build/extracted/mux_channel.spice build/extracted/mux_channel_restored.spice
	tclsh bin/ossamux channel -netlist build/extracted/mux_channel_restored.spice -out build/channel_restored

# ----------------------------------------------------------------------------
# Cross-check
# ----------------------------------------------------------------------------

# Each bench runs at tt through the tool, and the numpy cross-check reads the
# log and the waveforms of that same run.
CROSSCHECK      := build/crosscheck
CROSSCHECK_RUNS := crosscheck-ron crosscheck-bandwidth crosscheck-pedestal \
                   crosscheck-leakage crosscheck-energy crosscheck-mismatch

crosscheck: netlists
	rm -rf $(CROSSCHECK)
	$(MAKE) --no-print-directory -j 3 crosscheck-runs
	$(PYTHON) -m crosscheck $(CROSSCHECK)

.PHONY: $(CROSSCHECK_RUNS)

crosscheck-runs: $(CROSSCHECK_RUNS)

$(CROSSCHECK_RUNS): $(NETLISTS)

crosscheck-ron:
	tclsh bin/ossamux bench benches/ron.sp -netlist build/cells/mux8.spice -corner tt -workers 1 \
		-figures ron_max_ohm,ron_max_channel,ron_max_level_v,ron_mid_ohm,ron_mid_channel \
		-out $(CROSSCHECK)/ron

crosscheck-bandwidth:
	tclsh bin/ossamux bench benches/bandwidth.sp -netlist build/cells/ossamux.spice -corner tt -workers 1 \
		-figures f3db_mhz,f3db_channel,f3db_level_v -out $(CROSSCHECK)/bandwidth

crosscheck-pedestal:
	tclsh bin/ossamux bench benches/pedestal.sp -netlist build/cells/ossamux.spice -corner tt -workers 1 \
		-figures pedestal_mv,pedestal_channel,pedestal_signed_mv -out $(CROSSCHECK)/pedestal

crosscheck-leakage:
	tclsh bin/ossamux bench benches/leakage.sp -netlist build/cells/ossamux.spice -corner tt -workers 1 \
		-figures leakage_na,leakage_channel,leakage_level_v,leakage_signed_na -out $(CROSSCHECK)/leakage

crosscheck-energy:
	tclsh bin/ossamux bench benches/energy.sp -netlist build/cells/ossamux.spice -corner tt -workers 1 \
		-figures energy_pj,energy_from,energy_to -out $(CROSSCHECK)/energy

crosscheck-mismatch:
	@mkdir -p $(CROSSCHECK)
	tclsh bin/ossamux mc benches/mismatch.sp -netlist build/cells/mux8.spice -corner tt -samples 40 \
		-workers 3 -figures ron_delta_pct,ron0_ohm,ron7_ohm -out $(CROSSCHECK)/mismatch \
		> $(CROSSCHECK)/mismatch.txt

# the cross-check's own tests on waveforms that they write
crosscheck-tests:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests/crosscheck

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

unit: netlists gds
	tclsh tests/all.tcl

signoff: netlists gds
	signoff run $(SIGNOFF)

test: netlists gds
	bash tests/run

clean:
	rm -rf build
