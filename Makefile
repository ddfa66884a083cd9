# napstak build and sign-off

SIGNOFF ?= signoff
PYTHON_EXE ?= python3
PYTHON ?= python3
CONFIG := signoff/napstak.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/sar_cal_cosim.sv rtl/sar_cal.sv
COSIM := build/sar_cal_cosim.so
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := pa_stack replica
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
EXTRACTED := build/pa_stack_extract/pa_stack.spice
REPLICA_EXTRACTED := build/replica_extract/replica.spice
NETLISTS := $(EXTRACTED) $(REPLICA_EXTRACTED)
CROSSINGS_TOGETHER := ff_low_supply_cold,ff_low_supply_hot,tt_low_supply_cold,tt_low_supply_hot,ss_rlow_cold,ss_rlow_hot,ff_rhigh_cold,ff_rhigh_hot,tt_rhigh_cold,tt_rhigh_hot,tt_rlow_cold,tt_rlow_hot,tt_high_supply_low_core,ff_hot_low_core,ss_cold_high_supply
CROSSINGS_APART := ss_rhigh_clow_3v0_cold,ss_rhigh_clow_3v0_hot,ss_rhigh_clow_3v6_cold,ss_rhigh_clow_3v6_hot,ff_rlow_chigh_3v0_cold,ff_rlow_chigh_3v0_hot,ff_rlow_chigh_3v6_cold,ff_rlow_chigh_3v6_hot,ss_rlow_chigh_3v0_cold,ss_rlow_chigh_3v0_hot,ss_rlow_chigh_3v6_cold,ss_rlow_chigh_3v6_hot,ff_rhigh_clow_3v0_cold,ff_rhigh_clow_3v0_hot,ff_rhigh_clow_3v6_cold,ff_rhigh_clow_3v6_hot
CROSSINGS := $(CROSSINGS_TOGETHER),$(CROSSINGS_APART)
BLOCK_BENCHES := pa_stack_rf pa_stack_cout sense_pair cal_settle finger_stress
# Benches on the core rail alone, which the pad supply's crossings leave
# unchanged. signoff sim refuses one call over corners of several pad supplies
# for a deck that has none, so each supply gets its own call.
CORE_BENCHES := bias_dac_span bias_dac_settle strongarm_trip
CORE_CROSSINGS := ss_rlow_cold,ss_rlow_hot ff_rhigh_cold,ff_rhigh_hot tt_rhigh_cold,tt_rhigh_hot,tt_rlow_cold,tt_rlow_hot

.PHONY: all pa cal ripple kfactor model logic logic_reset flow cosim layout images datasheet lint pytest test signoff cal300 cal100_ff_hot terms crossings mismatch clean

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

# LAYOUT
# Magic writes the GDS; the log is kept beside it and shown on a failure.
build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	$(MAGIC) $< > build/layout/$*.log 2>&1 || { tail -30 build/layout/$*.log; exit 1; }
	test -s $@

# Magic's own netlist of the stack holds about 2,600 separate fingers (one pa
# run on the 1,100 of release 0.2 did not finish in 30 minutes), so each drawn
# cell is extracted again, flat, with the parallel fingers merged and the
# schematic's ports. The matched devices take sa, sb and sd from the drawn
# diffusion, which ext2spice leaves out. Each named node must keep Magic's flat
# capacitance within 5 %. signoff extract gets its own log folder per cell, as
# it empties the folder first.
# $(call merged,CELL,GATES WHOSE TRANSISTORS MUST BE STRESSED)
define merged
	rm -f $@ build/$(1)_extract/$(1)_magic.spice build/$(1)_extract/$(1)_stress.spice
	mkdir -p build/$(1)_extract
	CELL=$(1) $(MAGIC) layout/extract_merged.tcl > build/$(1)_extract/extract.log 2>&1 || { tail -30 build/$(1)_extract/extract.log; exit 1; }
	test -s build/$(1)_extract/$(1)_magic.spice || { tail -30 build/$(1)_extract/extract.log; exit 1; }
	$(PYTHON_EXE) layout/stress.py build/layout/$(1).gds build/$(1)_extract/$(1)_flat.ext \
	  build/$(1)_extract/$(1)_magic.spice build/$(1)_extract/$(1)_stress.spice --require $(2)
	$(SIGNOFF) extract layout/magic_flat.toml $(1) --out build/$(1)_extract/signoff
	cp build/extracted/$(1).spice build/$(1)_extract/magic_flat.spice
	$(PYTHON) layout/node_caps.py build/$(1)_extract/$(1)_stress.spice build/$(1)_extract/magic_flat.spice
endef
MERGING := layout/extract_merged.tcl layout/stress.py layout/node_caps.py layout/magic_flat.toml

# The deep n-well junctions of the stack then take the kit's diode capacitance
# at their bias, since signoff refuses the diodes themselves in the netlist.
$(EXTRACTED): build/layout/pa_stack.gds cells/pa_stack.spice $(MERGING) layout/junctions.py
	$(call merged,pa_stack,g1 g2 g3 g4)
	$(PYTHON) layout/junctions.py build/layout/pa_stack.gds build/pa_stack_extract/pa_stack_stress.spice $@

$(REPLICA_EXTRACTED): build/layout/replica.gds cells/replica.spice $(MERGING)
	$(call merged,replica,gr1 gr2 gr3 gr4 gr5 gr6 vb2)
	cp build/replica_extract/replica_stress.spice $@

layout: $(LAYOUTS) $(EXTRACTED) $(REPLICA_EXTRACTED)

images: $(LAYOUTS)
	for cell in $(DRAWN); do $(PYTHON_EXE) layout/render.py build/layout/$$cell.gds doc/img/$$cell.png || exit 1; done

# ONE BENCH AT TT
pa cal ripple kfactor model: $(COSIM) $(LAYOUTS) $(NETLISTS)
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt

logic logic_reset flow:
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt

# DATASHEET
# Plots from the last whole sign-off run of the macro and the model it fitted,
# which the script imports from the project's root.
datasheet:
	PYTHONPATH=. $(PYTHON) doc/plots.py build/signoff/napstak doc/img

# DESIGN RUNS, RECORDED IN THE DOCUMENTATION
cal300: $(COSIM) $(LAYOUTS) $(NETLISTS)
	$(SIGNOFF) sim $(CONFIG) cal --corner tt --samples 300 --out build/cal300

cal100_ff_hot: $(COSIM) $(LAYOUTS) $(NETLISTS)
	$(SIGNOFF) sim $(CONFIG) cal --corner ff_hot --samples 100 --out build/cal100_ff_hot

# replica_ratio probes M2r's saturation voltage by device name, which only the
# schematic keeps.
terms: $(COSIM) $(LAYOUTS) $(NETLISTS)
	$(SIGNOFF) sim benches/blocks/blocks.toml sense_pair strongarm_trip bias_dac_span --corner tt --samples 100 --out build/terms
	$(SIGNOFF) sim benches/blocks/blocks.toml replica_ratio --corner tt --samples 100 --schematic --out build/terms_ratio

crossings: $(COSIM) $(LAYOUTS) $(NETLISTS)
	$(SIGNOFF) sim benches/crossings.toml pa cal --corner $(CROSSINGS) --out build/crossings
	$(SIGNOFF) sim benches/blocks/blocks.toml $(BLOCK_BENCHES) --corner $(CROSSINGS) --samples 0 --out build/crossings_blocks
	for corners in $(CORE_CROSSINGS); do \
	  $(SIGNOFF) sim benches/blocks/blocks.toml $(CORE_BENCHES) --corner $$corners --samples 0 --out build/crossings_core/$${corners%%,*} || exit 1; \
	done
	$(SIGNOFF) sim benches/blocks/blocks.toml replica_ratio --corner $(CROSSINGS) --samples 0 --schematic --out build/crossings_ratio

# The macro at tt into a 2:1 load at four phases (100, 40 + j30, 25 and 40 - j30 ohm)
mismatch: $(COSIM) $(LAYOUTS) $(NETLISTS)
	$(SIGNOFF) sim benches/blocks/blocks.toml load_mismatch --corner tt --at phase=0,90,180,270 --out build/mismatch

# PROJECT CHECKS
lint:
	verilator --lint-only -Wall --top-module sar_cal_cosim $(RTL)

pytest:
	$(PYTHON) -m pytest -q tests/model tests/benches
	PYTHONPATH=layout $(PYTHON) -m pytest -q tests/layout

# WHOLE SIGN-OFF
# The drawn blocks' configurations run beside the macro's, one core each, so
# their single-threaded DRC, LVS and extraction overlap the macro's runs. Each
# writes only its own build/signoff folder; their logs are shown at the end.
# The replica's finishes within minutes, so the macro takes seven workers;
# more runs at once than cores slowed every run here.
BLOCK_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))
signoff: $(COSIM) $(LAYOUTS) $(NETLISTS)
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(BLOCK_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  $(SIGNOFF) run $$config -j 1 > build/logs/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	$(SIGNOFF) run $(CONFIG) -j 7 || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(BLOCK_CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	cat signoff/pending; \
	exit $$status

# The checks and the builds that sign-off needs run side by side first.
test:
	$(MAKE) -j 4 lint pytest $(COSIM) $(LAYOUTS) $(NETLISTS)
	$(MAKE) signoff

clean:
	rm -rf build
