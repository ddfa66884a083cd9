# napstak build and sign-off

SIGNOFF ?= signoff
CONFIG := signoff/napstak.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/sar_cal_cosim.sv rtl/sar_cal.sv
COSIM := build/sar_cal_cosim.so

.PHONY: all pa cal ripple kfactor cosim lint test signoff clean

all: pa

# CO-SIMULATED LOGIC
# vlnggen names its library after the first file ending in .v, which these
# SystemVerilog sources lack, so the result is renamed.
$(COSIM): $(RTL)
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen $(addprefix ../../,$(RTL))
	mv build/cosim/.so $@

cosim: $(COSIM)

# ONE BENCH AT TT
pa cal ripple kfactor: $(COSIM)
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt

# PROJECT CHECKS
lint:
	verilator --lint-only -Wall --top-module sar_cal_cosim $(RTL)

# WHOLE SIGN-OFF
signoff: $(COSIM)
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	cat signoff/pending; \
	exit $$status

test: lint signoff

clean:
	rm -rf build
