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

.PHONY: all cosim synth bank-synth test-rtl clean generated test-meas check signoff-run pending vpc-source-only

all: generated cosim synth bank-synth

# Generated netlists and decks, rebuilt and compared with the committed copies
GENERATED := spice/gr_array.sp spice/gr_core.sp spice/gr_wires.sp \
	bench/pattern.sp bench/pattern.expect bench/pattern_inverse.sp bench/pattern_inverse.expect \
	bench/isolation.sp bench/isolation.expect bench/access.sp bench/access.expect \
	bench/energy.sp bench/energy.expect bench/energy.cycles bench/standby.sp \
	bench/split.sp bench/split.expect bench/retention.sp bench/reset.sp \
	spice/gr_bank.sp bench/bank.sp bench/bank.expect bench/bank.cycles bench/bank_standby.sp

generated:
	tclsh tools/gen_array.tcl
	tclsh tools/gen_core.tcl
	tclsh tools/gen_decks.tcl
	tclsh tools/gen_reset.tcl
	tclsh tools/gen_bank.tcl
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

# The bank's runs take 8 GB each, so its configuration runs on two cores, side
# by side with gr_array's, which needs little memory. Their logs are printed
# when each ends. The other configurations follow one at a time on every core.
# Each kit transistor carries its own copies of the model cards, about 0.75 MB,
# so ngspice runs on transparent huge pages where the kernel offers them.
ARRAY_CONFIG := signoff/gr_array.toml
BANK_CONFIG := signoff/gr_bank.toml
SIDE_CONFIGS := $(ARRAY_CONFIG) $(BANK_CONFIG)

signoff-run: export GLIBC_TUNABLES = glibc.malloc.hugetlb=1
signoff-run: all
	@status=0; mkdir -p $(BUILD); \
	signoff run $(ARRAY_CONFIG) > $(BUILD)/signoff-gr_array.log 2>&1 & array=$$!; \
	signoff run -j 2 $(BANK_CONFIG) > $(BUILD)/signoff-gr_bank.log 2>&1 & bank=$$!; \
	wait $$array || status=1; cat $(BUILD)/signoff-gr_array.log; \
	wait $$bank || status=1; cat $(BUILD)/signoff-gr_bank.log; \
	for config in $(filter-out $(SIDE_CONFIGS),$(CONFIGS)); do \
	  signoff run $$config || status=1; done; exit $$status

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

# Bank sequencer in kit cells: four gr_seq, the read select and the Q multiplexer

BANK_SEQ_RTL := $(SEQ_RTL) rtl/gr_bank_seq.sv
BIT4 := 0 1 2 3
BIT8 := $(BIT4) 4 5 6 7
BIT16 := $(BIT8) 8 9 10 11 12 13 14 15
BANK_SEQ_PORTS := CLK RSTN CEN WEN $(addprefix A,$(BIT8)) $(addprefix D,$(BIT4)) $(addprefix CQ,$(BIT16)) \
	$(addprefix RA,$(BIT16)) $(addprefix CA,$(BIT8)) $(addprefix DW,$(BIT16)) $(addprefix WLE,$(BIT4)) \
	$(addprefix CSE,$(BIT4)) $(addprefix RDEN,$(BIT4)) $(addprefix WE,$(BIT4)) $(addprefix DLPRE,$(BIT4)) \
	$(addprefix Q,$(BIT4)) VDD VSS

bank-synth: $(BUILD)/gr_bank_seq_syn.sp

$(BUILD)/gr_bank_seq_syn.json: tools/synth_seq.tcl $(BANK_SEQ_RTL) | $(BUILD)
	yosys -q -l $(BUILD)/gr_bank_seq_syn.log -p 'tcl tools/synth_seq.tcl gr_bank_seq'

$(BUILD)/gr_bank_seq_syn.sp: $(BUILD)/gr_bank_seq_syn.json tools/json_to_spice.tcl tools/kit_cells.tcl Makefile
	tclsh tools/json_to_spice.tcl $< $(KIT_SPICE) gr_bank_seq $@.body $(BANK_SEQ_PORTS)
	tclsh tools/kit_cells.tcl $(KIT_SPICE) $@.body $@.cells $(RUN_CELLS)
	{ echo '* gr_bank_seq in kit cells, with the kit cells it uses but $(RUN_CELLS)'; \
	  cat $@.cells $@.body; } > $@
	rm -f $@.body $@.cells

# Reset test and scoreboard bench of the model in Icarus

test-rtl: $(BUILD)/gr_seq_reset_tb.vvp $(BUILD)/gr_model_tb.vvp
	vvp -n $(BUILD)/gr_seq_reset_tb.vvp > $(BUILD)/gr_seq_reset_tb.log; status=$$?; cat $(BUILD)/gr_seq_reset_tb.log; \
	  test $$status -eq 0 && grep -Eq '^[0-9]+ passed, 0 failed$$' $(BUILD)/gr_seq_reset_tb.log
	vvp -n $(BUILD)/gr_model_tb.vvp > $(BUILD)/gr_model_tb.log; status=$$?; cat $(BUILD)/gr_model_tb.log; \
	  test $$status -eq 0 && grep -Eq '^checks = [1-9][0-9]*$$' $(BUILD)/gr_model_tb.log && \
	  grep -Eq '^failures = 0$$' $(BUILD)/gr_model_tb.log

$(BUILD)/gr_seq_reset_tb.vvp: tb/gr_seq_reset_tb.sv $(SEQ_RTL) | $(BUILD)
	iverilog -g2012 -Wall -s gr_seq_reset_tb -o $@ $^

$(BUILD)/gr_model_tb.vvp: $(SEQ_RTL) model/gr_energy.sv model/gurnard_ram_model.sv tb/gr_model_tb.sv | $(BUILD)
	iverilog -g2012 -Wall -s gr_model_tb -o $@ $^

# Bank sequencer test, on its RTL and on its kit-cell netlist

BANK_BENCHES := gr_bank_seq_tb gr_bank_seq_gates_tb

.PHONY: test-bank-seq
test-rtl: test-bank-seq

test-bank-seq: $(addprefix $(BUILD)/,$(addsuffix .vvp,$(BANK_BENCHES)))
	@for bench in $(BANK_BENCHES); do \
	  echo "== $$bench"; \
	  vvp -n $(BUILD)/$$bench.vvp > $(BUILD)/$$bench.log; status=$$?; cat $(BUILD)/$$bench.log; \
	  test $$status -eq 0 && grep -Eq '^[0-9]+ passed, 0 failed$$' $(BUILD)/$$bench.log || exit 1; \
	done

$(BUILD)/gr_bank_seq_tb.vvp: tb/gr_bank_seq_tb.sv $(BANK_SEQ_RTL) | $(BUILD)
	iverilog -g2012 -Wall -s gr_bank_seq_tb -o $@ $^

# The kit's functional models give each flop and latch one unit of delay and
# the gates none, so a register behind a clock gate settles a unit after the
# toggle flops, as in silicon, and an enable gated by it would pulse here.
# The netlist takes its timescale from the kit's file.
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

$(BUILD)/gr_bank_seq_gates_tb.vvp: tb/gr_bank_seq_tb.sv $(BUILD)/gr_bank_seq_syn.json | $(BUILD)
	iverilog -g2012 -Wall -Wno-timescale -DFUNCTIONAL -DUNIT_DELAY=#1 -DSETTLE=2 -s gr_bank_seq_tb -o $@ \
	  $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v $(BUILD)/gr_bank_seq_syn.v $<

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
	grep -q '^gr_array: 71 ports' $(BUILD)/layout/magic.log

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

# Each block's share of the energy bench's accesses at tt, from VDD and VPC,
# in a copy of the deck with a supply source for each block, outside CI
.PHONY: energy-shares
energy-shares: synth array-layout
	tclsh tools/energy_shares.tcl $(BUILD)/energy_shares

# The sequencer through the stock OpenROAD flow, with its violations and the
# worst slack at the slow and fast corners
.PHONY: flow
flow:
	tclsh tools/flow.tcl $(BUILD)/flow

# Datasheet sweeps and their tables, outside CI. Each recipe runs one deck at
# a time, so `make -j2 -k plots` keeps to two cores with SPLIT_JOBS at 1.
PLOTS ?= $(BUILD)/plots
PLOT_TEMPS ?= -40,25,85
PLOT_CORNERS ?= ss tt ff
ENERGY_CORNERS ?= tt ss ff
SPLIT_JOBS ?= 1
PLOT_SIM := signoff sim signoff/gurnard_ram.toml
PLOT_TABLE := tclsh tools/datasheet_table.tcl

.PHONY: plots plot-access plot-energy plot-standby plot-split vpc-sink plot-draw
.PHONY: plot-runs-access plot-runs-energy plot-runs-standby plot-runs-split
.PHONY: plot-tables plot-table-access plot-table-energy plot-table-standby plot-table-split vpc-sink-table

plots: plot-access plot-energy plot-standby plot-split vpc-sink

# signoff sim exits 1 when a row is missed, as energy is at tt, so a run's
# exit is ignored here and the tables below check that every run gave its figures
plot-runs-access: synth array-layout
	-for corner in $(PLOT_CORNERS); do \
		$(PLOT_SIM) access --corner $$corner --at temp=$(PLOT_TEMPS) --samples 0 -j 1 --out $(PLOTS)/access-$$corner; \
	done

plot-runs-energy: synth array-layout
	-for corner in $(ENERGY_CORNERS); do \
		$(PLOT_SIM) energy --corner $$corner --samples 0 -j 1 --out $(PLOTS)/energy-$$corner; \
	done

plot-runs-standby: synth array-layout
	-$(PLOT_SIM) standby --corner ff --at temp=$(PLOT_TEMPS) --samples 0 -j 1 --out $(PLOTS)/standby-ff

plot-runs-split: synth array-layout
	-$(PLOT_SIM) split --corner ss --at temp=-40 --samples 40 -j $(SPLIT_JOBS) --out $(PLOTS)/split-ss

# Tables from the runs that stand in $(PLOTS), for example
# `make plot-tables PLOTS=build/other` on an earlier sweep
plot-tables: plot-table-access plot-table-energy plot-table-standby plot-table-split vpc-sink-table

plot-table-access:
	for corner in $(PLOT_CORNERS); do \
		$(PLOT_TABLE) $(PLOTS)/access-$$corner access tacc_ns clk_to_wle_ns ag_to_sae_ns || exit 1; \
	done > $(PLOTS)/access.dat

plot-table-energy:
	for corner in $(ENERGY_CORNERS); do \
		$(PLOT_TABLE) $(PLOTS)/energy-$$corner energy e_read0_after1_pj e_write1_over0_pj e_write0_over1_pj e_read1_after0_pj e_max_pj || exit 1; \
	done > $(PLOTS)/energy.dat

plot-table-standby:
	$(PLOT_TABLE) $(PLOTS)/standby-ff standby i_standby0_ua i_standby1_ua i_standby_ua > $(PLOTS)/standby.dat

plot-table-split:
	$(PLOT_TABLE) $(PLOTS)/split-ss split split_mv split0_mv split1_mv > $(PLOTS)/split.dat

# Charge that VPC sources and sinks in each access of the energy deck
vpc-sink-table:
	for corner in $(ENERGY_CORNERS); do \
		echo "# $$corner"; \
		tclsh tools/vpc_sink.tcl $(PLOTS)/energy-$$corner/spec/energy/$$corner/energy.txt bench/energy.cycles || exit 1; \
	done > $(PLOTS)/vpc_sink.txt
	cat $(PLOTS)/vpc_sink.txt

vpc-sink: plot-runs-energy
	$(MAKE) vpc-sink-table

# PNGs for the datasheet, drawn by gnuplot from the tables into doc/
PLOT_DRAW := tclsh tools/draw_plots.tcl

plot-access: plot-runs-access
	$(MAKE) plot-table-access
	$(PLOT_DRAW) access $(PLOTS) doc

plot-energy: plot-runs-energy
	$(MAKE) plot-table-energy
	$(PLOT_DRAW) energy $(PLOTS) doc

plot-standby: plot-runs-standby
	$(MAKE) plot-table-standby
	$(PLOT_DRAW) standby $(PLOTS) doc

plot-split: plot-runs-split
	$(MAKE) plot-table-split
	$(PLOT_DRAW) split $(PLOTS) doc

# The drawings alone, from tables already made
plot-draw:
	for plot in access energy standby split; do $(PLOT_DRAW) $$plot $(PLOTS) doc || exit 1; done
