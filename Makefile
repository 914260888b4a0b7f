# gurnard-ram build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

BUILD := build
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

# Code models of the ngspice found on PATH (ivlng.so, ivlng.vpi, libvvp.so)
NGSPICE_LIB ?= $(realpath $(dir $(realpath $(shell command -v ngspice)))../lib/ngspice)

SEQ_RTL := rtl/gr_clkgate.sv rtl/gr_seq.sv
SEQ_PORTS := CLK RSTN CEN WEN A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 \
	RA0 RA1 RA2 RA3 CA0 CA1 WLE CSE RDEN WE DW0 DW1 DW2 DW3 DLPRE VDD VSS

.PHONY: all cosim synth test-rtl clean generated test-meas check signoff-run pending vpc-source-only

all: generated cosim synth

# Generated netlists and decks, rebuilt and compared with the committed copies
GENERATED := spice/gr_array.sp spice/gr_core.sp spice/gr_wires.sp \
	bench/pattern.sp bench/pattern.expect bench/pattern_inverse.sp bench/pattern_inverse.expect \
	bench/isolation.sp bench/isolation.expect bench/access.sp bench/access.expect \
	bench/energy.sp bench/energy.expect bench/energy.cycles bench/standby.sp \
	bench/split.sp bench/split.expect bench/retention.sp bench/reset.sp

generated:
	tclsh tools/gen_array.tcl
	tclsh tools/gen_core.tcl
	tclsh tools/gen_decks.tcl
	tclsh tools/gen_reset.tcl
	@if git rev-parse --is-inside-work-tree >/dev/null 2>&1; then \
	  git diff --exit-code --stat -- $(GENERATED) || \
	  { echo "generated files differ from the committed copies" >&2; exit 1; }; fi

# Measurement tests
test-meas:
	tclsh tests/all.tcl

# Sign-off of every configuration, with the open list printed first
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

signoff-run: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: all test-rtl test-meas pending signoff-run

$(BUILD):
	mkdir -p $@

# Sequencer for d_cosim

cosim: $(BUILD)/gr_seq_cosim.vvp $(BUILD)/gr_seq_cosim.mod

$(BUILD)/gr_seq_cosim.vvp: $(SEQ_RTL) rtl/gr_seq_cosim.sv | $(BUILD)
	iverilog -g2012 -Wall -s gr_seq_cosim -o $@ $^

# ngspice reads no environment variable in a .model line and folds its
# strings to lower case, so the paths are written out here. A checkout whose
# path has capitals reaches the .vvp through a lower-case link under /tmp.
$(BUILD)/gr_seq_cosim.mod: $(BUILD)/gr_seq_cosim.vvp Makefile
	@for file in ivlng.so ivlng.vpi libvvp.so; do \
	  test -f "$(NGSPICE_LIB)/$$file" || { echo "no $$file in '$(NGSPICE_LIB)'" >&2; exit 1; }; done
	@case "$(NGSPICE_LIB)" in *[A-Z]*) echo "ngspice lowers the case of $(NGSPICE_LIB)" >&2; exit 1;; esac
	@vvp="$(abspath $<)"; \
	if printf '%s' "$$vvp" | grep -q '[A-Z]'; then \
	  link=/tmp/gr-cosim-$$(printf '%s' "$$vvp" | md5sum | cut -c1-12).vvp; \
	  ln -sfn "$$vvp" "$$link"; vvp=$$link; fi; \
	printf '%s\n' \
	  '* d_cosim model of gr_seq, written by make cosim' \
	  '.model gr_seq_vlog d_cosim simulation="$(NGSPICE_LIB)/ivlng.so"' \
	  '+ lib_args=["$(NGSPICE_LIB)/libvvp.so" "$(NGSPICE_LIB)/ivlng.vpi"]' \
	  '+ sim_args=["'"$$vvp"'"] delay=100p' > $@

# Sequencer in kit cells

synth: $(BUILD)/gr_seq_syn.sp $(BUILD)/gr_run_cells.sp

$(BUILD)/gr_seq_syn.json: tools/synth_seq.tcl $(SEQ_RTL) | $(BUILD)
	yosys -q -l $(BUILD)/gr_seq_syn.log -c tools/synth_seq.tcl

# The netlist carries copies of the kit cells it uses, because the benches
# name only the sequencer and not the cells inside it, except the pin drivers
# and output loads of bench/pins.inc, which each signoff run brings itself.
RUN_CELLS := sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__dfxtp_1

$(BUILD)/gr_seq_syn.sp: $(BUILD)/gr_seq_syn.json tools/json_to_spice.tcl tools/kit_cells.tcl Makefile
	tclsh tools/json_to_spice.tcl $< $(KIT_SPICE) gr_seq $@.body $(SEQ_PORTS)
	tclsh tools/kit_cells.tcl $(KIT_SPICE) $@.body $@.cells $(RUN_CELLS)
	{ echo '* gr_seq in kit cells, with the kit cells it uses but $(RUN_CELLS)'; \
	  cat $@.cells $@.body; } > $@
	rm -f $@.body $@.cells

# The cells that signoff runs bring, for decks run outside signoff
$(BUILD)/gr_run_cells.sp: $(BUILD)/gr_seq_syn.sp tools/kit_cells.tcl
	echo '$(RUN_CELLS)' > $@.names
	tclsh tools/kit_cells.tcl $(KIT_SPICE) $@.names $@
	rm -f $@.names

# Reset test in Icarus

test-rtl: $(BUILD)/gr_seq_reset_tb.vvp
	vvp -n $< > $(BUILD)/gr_seq_reset_tb.log; status=$$?; cat $(BUILD)/gr_seq_reset_tb.log; \
	  test $$status -eq 0 && grep -Eq '^[0-9]+ passed, 0 failed$$' $(BUILD)/gr_seq_reset_tb.log

$(BUILD)/gr_seq_reset_tb.vvp: tb/gr_seq_reset_tb.sv $(SEQ_RTL) | $(BUILD)
	iverilog -g2012 -Wall -s gr_seq_reset_tb -o $@ $^

clean:
	rm -rf $(BUILD)

# Array layout in Magic, written as GDS, and its picture

MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: array-layout array-picture

array-layout: $(BUILD)/layout/gr_array.gds

$(BUILD)/layout/gr_array.gds: layout/gr_array.tcl
	rm -rf $(BUILD)/layout
	mkdir -p $(BUILD)/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/gr_array.tcl > $(BUILD)/layout/magic.log 2>&1
	grep -q '^gr_array: 67 ports' $(BUILD)/layout/magic.log

array-picture: doc/gr_array_layout.png

doc/gr_array_layout.png: $(BUILD)/layout/gr_array.gds layout/gr_array_png.py
	$(PYTHON_EXE) layout/gr_array_png.py $< $@

# The sign-off of gr_array reads its GDS
signoff-run: array-layout

# Pattern deck at tt with a VPC regulator that sources only, outside CI
vpc-source-only: cosim synth
	tclsh tools/vpc_source_only.tcl
	cd $(BUILD)/vpc_source_only && ngspice -b pattern.sp > run.log 2>&1
	tclsh tools/vpc_source_only.tcl peak
	SIGNOFF_VDD=1.8 SIGNOFF_DIR=$(BUILD)/vpc_source_only tclsh meas/pattern.tcl pattern

# Each macro deck at its hardest corner with the CI step control and with
# reltol 1e-4 and a tenth of the largest step, outside CI
CONVERGENCE_JOBS ?= 8

.PHONY: convergence
convergence: all array-layout
	tclsh tools/convergence.tcl prepare
	-xargs -d '\n' -n 1 -P $(CONVERGENCE_JOBS) sh -c < $(BUILD)/convergence/runs.txt
	tclsh tools/convergence.tcl report

# The checkerboard through the macro at tt, each word read back and the error count
.PHONY: pattern
pattern: all array-layout
	signoff sim signoff/gurnard_ram.toml pattern --corner tt --samples 0 -j 1 --out $(BUILD)/pattern
	tclsh tools/show_pattern.tcl $(BUILD)/pattern/spec/pattern/tt/pattern.txt bench/pattern.expect 1.8

# Write, split and access benches at the crossed resistor and capacitor
# corners of bench/crossings.toml, outside CI
CROSSINGS_JOBS ?= 4

.PHONY: crossings
crossings: synth array-layout
	tclsh tools/crossings.tcl $(CROSSINGS_JOBS)
