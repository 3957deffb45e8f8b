# ============================================================================
# Makefile                     build, run and test rudder-sigma
# ============================================================================

PYTHON  ?= python3
CONFIG  := signoff/rudder_sigma.toml
COSIM   := build/cosim/rs_cal_cosim.so
RTL     := rtl/rs_cal_cosim.sv rtl/rs_cal.sv

.PHONY: all cosim test signoff sine clean

all: cosim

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
# Runs
# ----------------------------------------------------------------------------

test: cosim
	$(PYTHON) -m pytest -q tests

signoff: cosim
	signoff run $(CONFIG)

sine: cosim
	signoff sim $(CONFIG) sine --corner tt
	$(PYTHON) benches/plot_spectrum.py build/signoff/rudder_sigma.sim.sine/spec/sine/tt doc/sine_spectrum.png

clean:
	rm -rf build
