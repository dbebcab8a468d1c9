# Velqa LNA build and sign-off

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt
RECORD := runs

.PHONY: all signoff test tests pending sim model layout extract rules record record-wake record-pd record-two-tone record-op crossings sensitivity noise-split record-rc compression iip3 model-cards release model-plots plots clean

all: signoff

# Build the core, then run every configuration whole and show what is still open
signoff: model layout extract rules
	@mkdir -p build
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config | tee build/signoff-$$(basename $$config .toml).log || status=1; \
	  verdict=$$(tail -n 1 build/signoff-$$(basename $$config .toml).log); \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

test: tests signoff

tests:
	tclsh tests/run.tcl
	tclsh tests/rules.tcl
	tclsh tests/merge_fingers.tcl
	tclsh tests/path_resistance.tcl
	tclsh tests/resistor_marks.tcl
	tclsh tests/noise_split.tcl
	tclsh tests/model_fit.tcl
	tclsh tests/model_sweep.tcl
	tclsh tests/mode_settle.tcl

# Verilog-A model, compiled into build/model
model: build/model/velqa_lna.osdi

build/model/velqa_lna.osdi: model/velqa_lna.va
	@mkdir -p build/model
	openvaf $< -o $@

# Drawn blocks, each from layout/BLOCK.tcl; the inductors stay off the layout
BLOCKS := lna_core lna_bias lna_follower lna_step
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout:
	@rm -rf build/layout && mkdir -p build/layout
	@for cell in $(BLOCKS); do \
	  echo "magic layout/$$cell.tcl, full log in build/layout/$$cell.log"; \
	  (cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$$cell.tcl </dev/null >$$cell.log 2>&1) \
	    || { tail -n 40 build/layout/$$cell.log; echo "magic failed on layout/$$cell.tcl"; exit 1; }; \
	  grep -E "^$$cell:" build/layout/$$cell.log || true; \
	  grep -iE 'error|warning|can.t|not found' build/layout/$$cell.log || true; \
	  echo "magic wrote $$(wc -l < build/layout/$$cell.log) log lines for $$cell"; \
	  test -s build/layout/$$cell.gds && test -s build/layout/$$cell.cif \
	    || { echo "magic wrote no GDS or CIF of $$cell"; exit 1; }; \
	  tclsh scripts/resistor_marks.tcl build/layout/$$cell.gds || exit 1; \
	done

# Extracted blocks, with their fingers merged back into the schematic's devices
extract:
	@rm -rf build/extracted build/extracted_rf && mkdir -p build/extracted_rf
	$(SIGNOFF) extract layout/extract.toml $(BLOCKS)
	tclsh scripts/merge_fingers.tcl build/extracted/lna_core.spice cells/lna_core.sp build/extracted_rf/lna_core.spice
	for cell in lna_bias lna_follower lna_step; do \
	  tclsh scripts/merge_fingers.tcl -plain build/extracted/$$cell.spice cells/$$cell.sp build/extracted_rf/$$cell.spice || exit 1; \
	done

# Own measurement of LU.b and the wide-metal spacing on every built block
rules:
	@for cell in $(BLOCKS); do \
	  tclsh scripts/layout_rules.tcl build/layout/$$cell.cif | tee build/layout/rules_$$cell.txt || exit 1; \
	done

# One bench at one corner while designing: make sim BENCH=ac CORNER=tt
sim:
	$(SIGNOFF) sim signoff/velqa.toml $(BENCH) --corner $(CORNER)

# Recorded runs outside CI
record: record-wake record-pd record-two-tone record-op crossings sensitivity noise-split

# Recorded wake-up and power-down cases
record-wake:
	@mkdir -p $(RECORD)
	for bench in wakeup wake_iref_edge wake_iref_late wake_pd_glitch; do \
	  $(SIGNOFF) sim signoff/velqa.toml $$bench --corner tt,slow_cold,fast_hot; \
	done 2>&1 | tee $(RECORD)/wake_cases.txt

record-pd:
	@mkdir -p $(RECORD)
	for bench in pd pd_both_low; do \
	  $(SIGNOFF) sim signoff/velqa.toml $$bench --corner fast_hot,tt; \
	done 2>&1 | tee $(RECORD)/pd_cases.txt

# Transistor two-tone intercept at tt and slow_cold
record-two-tone:
	@mkdir -p $(RECORD)
	$(SIGNOFF) sim signoff/velqa.toml two_tone --corner tt,slow_cold 2>&1 | tee $(RECORD)/two_tone.txt

# Operating point of the core devices at every corner, extracted and schematic
record-op:
	@mkdir -p $(RECORD)
	$(SIGNOFF) sim runs/op_point.toml op_point --corner tt,slow_cold,slow_hot,fast_hot,fast_cold --samples 0 2>&1 | tee $(RECORD)/op_point.txt
	$(SIGNOFF) sim runs/op_point.toml op_point --corner tt,slow_cold,slow_hot,fast_hot,fast_cold --samples 0 --schematic 2>&1 | tee $(RECORD)/op_point_schematic.txt

# Every row's bench at the crossed corners
crossings:
	@mkdir -p $(RECORD)
	$(SIGNOFF) sim runs/crossings.toml ac noise pd wakeup stability whole \
	  --corner fast_hot_low,ss_bcs_cold,ff_wcs_hot,ss_bcs_hot,ff_wcs_cold --samples 0 2>&1 | tee $(RECORD)/crossings.txt

# Balance of the whole LNA at tt, one step of the balance network at a time
sensitivity:
	@mkdir -p $(RECORD)
	$(SIGNOFF) sim runs/sensitivity.toml sensitivity --corner tt --samples 0 2>&1 | tee $(RECORD)/sensitivity.txt

# Noise factor of each device group at 2.44 GHz and slow_hot, referred to the source
noise-split:
	@mkdir -p $(RECORD)
	$(SIGNOFF) sim runs/noise_split.toml noise_split --corner slow_hot --samples 0 2>&1 | tee $(RECORD)/noise_split.txt

# Core with wiring resistance: path resistances, then nf and balance on both netlists
RC_RUNS := build/rc_record

record-rc: model layout extract
	@mkdir -p $(RECORD)
	@rm -rf build/extracted_rc_raw build/extracted_rc build/extracted_rc_log $(RC_RUNS) && mkdir -p build/extracted_rc $(RC_RUNS)
	$(SIGNOFF) extract layout/extract_rc.toml lna_core --to build/extracted_rc_raw --out build/extracted_rc_log
	tclsh scripts/path_resistance.tcl build/extracted_rc_raw/lna_core.spice build/extracted_rf/lna_core.spice build/extracted_rc/lna_core.spice | tee $(RC_RUNS)/path_resistance.txt
	for netlist in extracted_rf extracted_rc; do \
	  $(SIGNOFF) sim signoff/velqa.toml noise --corner slow_hot --samples 0 -D core_netlist=build/$$netlist --out $(RC_RUNS)/noise_$$netlist 2>&1 | tee $(RC_RUNS)/$$netlist.txt || exit 1; \
	  $(SIGNOFF) sim signoff/velqa.toml ac --corner tt --samples 0 -D core_netlist=build/$$netlist --out $(RC_RUNS)/ac_$$netlist 2>&1 | tee -a $(RC_RUNS)/$$netlist.txt || exit 1; \
	done
	tclsh scripts/rc_record.tcl $(RC_RUNS)/path_resistance.txt $(RC_RUNS)/extracted_rf.txt $(RC_RUNS)/extracted_rc.txt $(RECORD)/rc_extraction.txt

# Run every configuration with the release bars, recorded
release: model layout extract rules
	@mkdir -p $(RECORD)
	for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config --release 2>&1 | tee $(RECORD)/release_$$(basename $$config .toml).txt || exit 1; \
	done

# Write model/velqa_lna.lib from the model and fidelity benches of the last sign-off run
model-cards:
	tclsh scripts/model_cards.tcl build/signoff/velqa

# Sweep the model's gain against input power and find P1dB, at CORNER
compression: model
	@mkdir -p $(RECORD)
	tclsh scripts/model_sweep.tcl compression $(CORNER) 2>&1 | tee $(RECORD)/compression.txt

# Measure the model's two-tone intercept over the band and the tone power, at CORNER
iip3: model
	@mkdir -p $(RECORD)
	tclsh scripts/model_sweep.tcl iip3 $(CORNER) 2>&1 | tee $(RECORD)/iip3.txt

# Draw the model sweeps into doc/img from their data in build/model_sweeps
model-plots:
	tclsh scripts/model_plots.tcl

clean:
	rm -rf build

# Datasheet plots, outside CI
plots:
	tclsh scripts/plots.tcl
