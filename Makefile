# ============================================================================
# Makefile                     build, run and test rudder-sigma
# ============================================================================

VENV    := build/venv
PYTHON  := $(VENV)/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN    := signoff/rudder_sigma.toml
COSIM   := build/cosim/rs_cal_cosim.so
RTL     := rtl/rs_cal_cosim.sv rtl/rs_cal.sv

# Benches call python3 by name, so the project's environment goes first.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup cosim layout layout-plot test pytest signoff sine dac-spur dac-isi edge-numerics harmonics crossings datasheet-plots clean

all: setup cosim

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Calibration logic for d_cosim
# ----------------------------------------------------------------------------

# vlnggen names its library after the first .v file; with .sv sources only it
# writes a bare '.so', which is renamed here.
cosim: $(COSIM)

$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice -b vlnggen -- --top-module rs_cal_cosim \
	    $(addprefix $(CURDIR)/,$(RTL)) > vlnggen.log 2>&1
	test -f build/cosim/.so || { tail -n 20 build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

# ----------------------------------------------------------------------------
# Layout of the int1 core
# ----------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/int1.gds

build/layout/int1.gds: layout/int1.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/int1.tcl \
	    < /dev/null > build/layout/int1.log 2>&1
	test -f $@ || { tail -n 20 build/layout/int1.log; exit 1; }

layout-plot: build/layout/int1.gds
	klayout -zz -r layout/plot.py -rd gds=$< -rd png=doc/int1_layout.png -rd width=1600

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup cosim layout
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

# ----------------------------------------------------------------------------
# Main job: the whole circuit converting a sine at typical
# ----------------------------------------------------------------------------

sine: setup cosim
	signoff sim $(MAIN) sine --corner tt
	$(PYTHON) benches/plot_spectrum.py build/signoff/rudder_sigma.sim.sine/spec/sine/tt doc/sine_spectrum.png

# ----------------------------------------------------------------------------
# Outside CI: DAC static spur over element draws
# ----------------------------------------------------------------------------

dac-spur: setup
	$(PYTHON) benches/dac_spur.py --draws 200

# ----------------------------------------------------------------------------
# Outside CI: harmonics in band and the DAC's transition charge
# ----------------------------------------------------------------------------
# The whole circuit with a tone whose second to fourth harmonics fall in the
# band, four 1024-period records at each corner, every corner at once: 16
# ngspice runs of one thread at trtol 1 and without device bypass (README
# section 1.4 gives their CPU time). Each corner's figures and the row's
# verdict are in build/harmonics-CORNER.log and build/harmonics/CORNER/spec.
# edge-numerics checks the DAC charge at the row's numerics against resolved
# ones.

HARMONIC_CORNERS ?= tt ss_cold ss_hot ff_cold

harmonics: setup cosim layout
	@for corner in $(HARMONIC_CORNERS); do \
	    signoff sim benches/harmonics.toml harmonics --corner $$corner \
	        --out build/harmonics/$$corner > build/harmonics-$$corner.log 2>&1 & \
	done; \
	status=0; for job in $$(jobs -p); do wait $$job || status=1; done; \
	for corner in $(HARMONIC_CORNERS); do cat build/harmonics-$$corner.log; done; \
	exit $$status

dac-isi: setup cosim
	@for corner in tt ss_cold ss_hot ff_cold; do \
	    signoff sim benches/harmonics.toml dac_isi --corner $$corner --schematic \
	        --out build/dac_isi/$$corner || exit 1; \
	done

edge-numerics: setup cosim
	@for corner in tt ss_cold ss_hot ff_cold; do \
	    signoff sim benches/harmonics.toml edge_numerics --corner $$corner --schematic \
	        --out build/edge_numerics/$$corner || exit 1; \
	done

# ----------------------------------------------------------------------------
# Outside CI: each block's shortest bench at the crossings
# ----------------------------------------------------------------------------

CROSSINGS        := ss_cold_rc_typical ff_hot_low_supply ff_cold_rc_high ss_hot_rc_low
CROSSING_BENCHES := ota1 int1_noise int1_offset stability model quantizer_ramp

crossings: setup cosim
	@for bench in $(CROSSING_BENCHES); do \
	    for corner in $(CROSSINGS); do \
	        echo "== signoff sim benches/crossings.toml $$bench --corner $$corner"; \
	        signoff sim benches/crossings.toml $$bench --corner $$corner; \
	    done; \
	done


# ----------------------------------------------------------------------------
# Datasheet plots: model SNDR against level at tt and ss_hot, and the trim
# codes and residues of the last `make test`
# ----------------------------------------------------------------------------

datasheet-plots: setup cosim layout
	@for corner in tt ss_hot; do \
	    signoff sim benches/datasheet.toml level_sweep --corner $$corner \
	        --out build/levels/$$corner || exit 1; \
	done
	$(PYTHON) benches/plot_datasheet.py levels build/levels/tt/spec/level_sweep/tt \
	    build/levels/ss_hot/spec/level_sweep/ss_hot doc/sndr_levels.png
	$(PYTHON) benches/plot_datasheet.py trim build/signoff/rudder_sigma/spec doc/trim_residues.png

clean:
	rm -rf build
