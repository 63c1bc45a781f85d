CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF ?= signoff
TCLSH ?= tclsh
PYTHON_EXE ?= python3
GNUPLOT ?= gnuplot
MAGIC ?= magic
OPENVAF ?= openvaf
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

.PHONY: main build layout layout-plot model model-defaults long-record test plots crossings clean

# MAIN JOB
# Full-scale steps of the whole DAC at tt into 20 pF, with the waveform as a PNG
main: layout
	rm -rf build/main
	$(SIGNOFF) sim signoff/rouse_ladder.toml settle --corner tt --out build/main
	$(GNUPLOT) -c scripts/settle_steps.gp build/main/settle_tt.png build/main/spec/settle/tt_cload_20p
	@echo "waveform: build/main/settle_tt.png"

# GENERATED FILES
# Each generator writes a fresh copy under build/, which must equal the committed one.
build:
	rm -rf build/generated
	mkdir -p build/generated/benches build/generated/cases
	$(TCLSH) benches/function_bus.tcl build/generated/benches
	$(TCLSH) tests/cases/make_cases.tcl build/generated/cases
	for file in build/generated/benches/*; do cmp $$file benches/$$(basename $$file) || exit 1; done
	for file in build/generated/cases/*; do cmp $$file tests/cases/$$(basename $$file) || exit 1; done

# LAYOUT
# Magic writes the buffer's GDS; a run that stops early leaves none, so the
# target fails.
# The GDS is rebuilt only when the script changes, so a target run beside a
# sign-off run does not pull the file from under it.
layout: build/layout/buffer.gds

build/layout/buffer.gds: layout/buffer.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		layout/buffer.tcl > build/layout/magic.log 2>&1
	test -s $@

layout-plot: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/buffer.gds doc/buffer_layout.png 1600

# BEHAVIOURAL MODEL
# OpenVAF compiles for the host's own CPU unless told otherwise, so the
# target is the generic x86-64 CPU.
model: build/model/rouse_ladder.osdi

build/model/rouse_ladder.osdi: model/rouse_ladder.va
	mkdir -p build/model
	rm -f $@
	$(OPENVAF) --target_cpu generic -o $@ model/rouse_ladder.va
	test -s $@

# Typical parameters for users with no corner data, fitted at tt by the
# model bench and written with their origin
model-defaults: model layout
	rm -rf build/model/fit_tt
	$(SIGNOFF) sim signoff/rouse_ladder.toml model --corner tt --out build/model/fit_tt
	$(TCLSH) model/defaults.tcl build/model/fit_tt/spec/model/tt model/rouse_ladder_tt.model

# 10,000 codes through the model, a record too long for the transistors
long-record: model
	$(TCLSH) model/long_record.tcl model/rouse_ladder_tt.model build/model/long_record

# TESTS AS CI RUNS THEM
# The DAC's own configuration runs in front, and the others run beside it at
# the lowest priority, so they take the cores that its runs leave idle. Their
# output is printed once both are done, and either one failing fails the
# target.
MAIN_CONFIG := signoff/rouse_ladder.toml
SIDE_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))

test: build layout model
	$(TCLSH) tests/all.tcl
	status=0; \
	( side=0; for config in $(SIDE_CONFIGS); do nice -n 19 $(SIGNOFF) run $$config || side=1; done; \
		exit $$side ) > build/side_configs.log 2>&1 & side_pid=$$!; \
	$(SIGNOFF) run $(MAIN_CONFIG) || status=1; \
	wait $$side_pid || status=1; \
	cat build/side_configs.log; \
	exit $$status

# DATASHEET PLOTS
# Settling is drawn in both ranges at tt and on the slowest corner of both
# edges (ss_hot), carry at tt and on the fast, hot corner where its glitch is
# largest, the model against the transistors at tt and at ff_cold, where the
# transistors undershoot on the falling edge, and the output noise at tt at
# both end codes and mid-scale. Two cores leave the machine to the other runs.
SETTLE_RUNS := build/plots/settle/spec/settle
WIDE_RUNS := build/plots/settle_wide/spec/settle
CARRY_RUNS := build/plots/carry/spec/carry
NOISE_RUNS := build/plots/noise/spec/noise

plots: layout model
	rm -rf build/plots
	$(SIGNOFF) sim signoff/rouse_ladder.toml settle --corner tt,ss_hot --at cload=10p,20p,30p \
		-j 2 --out build/plots/settle
	$(SIGNOFF) sim signoff/rouse_ladder.toml settle --corner tt,ss_hot --at cload=10p,30p --at range=1 \
		-j 2 --out build/plots/settle_wide
	$(SIGNOFF) sim signoff/rouse_ladder.toml loop --corner ss_hot --at cload=30p --at code=128 \
		-j 2 --out build/plots/loop_ss_hot
	$(SIGNOFF) sim signoff/rouse_ladder.toml loop --corner ff_cold --at cload=10p --at code=128 \
		-j 2 --out build/plots/loop_ff_cold
	$(SIGNOFF) sim signoff/rouse_ladder.toml linearity --corner tt --samples 0 -j 2 --out build/plots/linearity
	$(SIGNOFF) sim signoff/rouse_ladder.toml carry --corner tt,ff_hot --at cload=30p --at carry=7 \
		-j 2 --out build/plots/carry
	$(SIGNOFF) sim analysis/psrr.toml psrr --corner tt -j 2 --out build/plots/psrr
	$(SIGNOFF) sim signoff/rouse_ladder.toml model --corner tt,ff_cold -j 2 --out build/plots/model
	$(SIGNOFF) sim signoff/rouse_ladder.toml noise --corner tt --at code=0,128,255 -j 2 --out build/plots/noise
	$(GNUPLOT) -c scripts/settle_steps.gp doc/settle_tt.png $(SETTLE_RUNS)/tt_cload_20p
	$(GNUPLOT) -c scripts/settle_edge.gp doc/settle_rise.png up \
		$(SETTLE_RUNS)/tt_cload_10p $(SETTLE_RUNS)/tt_cload_30p \
		$(SETTLE_RUNS)/ss_hot_cload_10p $(SETTLE_RUNS)/ss_hot_cload_30p
	$(GNUPLOT) -c scripts/settle_edge.gp doc/settle_fall.png down \
		$(SETTLE_RUNS)/tt_cload_10p $(SETTLE_RUNS)/tt_cload_30p \
		$(SETTLE_RUNS)/ss_hot_cload_10p $(SETTLE_RUNS)/ss_hot_cload_30p
	$(GNUPLOT) -c scripts/settle_edge.gp doc/settle_wide_rise.png up \
		$(WIDE_RUNS)/tt_cload_10p_range_1.0 $(WIDE_RUNS)/tt_cload_30p_range_1.0 \
		$(WIDE_RUNS)/ss_hot_cload_10p_range_1.0 $(WIDE_RUNS)/ss_hot_cload_30p_range_1.0
	$(GNUPLOT) -c scripts/settle_edge.gp doc/settle_wide_fall.png down \
		$(WIDE_RUNS)/tt_cload_10p_range_1.0 $(WIDE_RUNS)/tt_cload_30p_range_1.0 \
		$(WIDE_RUNS)/ss_hot_cload_10p_range_1.0 $(WIDE_RUNS)/ss_hot_cload_30p_range_1.0
	$(GNUPLOT) -c scripts/loop.gp doc/loop_gain.png \
		build/plots/loop_ss_hot/spec/loop/ss_hot_cload_30p_code_128.0 \
		build/plots/loop_ff_cold/spec/loop/ff_cold_cload_10p_code_128.0
	$(GNUPLOT) -c scripts/linearity.gp doc/linearity_tt.png build/plots/linearity/spec/linearity/tt
	$(GNUPLOT) -c scripts/carry.gp doc/carry.png \
		$(CARRY_RUNS)/tt_carry_7.0_cload_30p $(CARRY_RUNS)/ff_hot_carry_7.0_cload_30p \
		$(CARRY_RUNS)/ff_hot_carry_7.0_cload_30p_vdd_1.62
	$(GNUPLOT) -c scripts/psrr.gp doc/psrr_tt.png build/plots/psrr/spec/psrr/tt
	$(GNUPLOT) -c scripts/model.gp doc/model_steps.png \
		build/plots/model/spec/model/tt build/plots/model/spec/model/ff_cold
	$(GNUPLOT) -c scripts/noise.gp doc/noise_tt.png \
		$(NOISE_RUNS)/tt_code_0.0 $(NOISE_RUNS)/tt_code_128.0 $(NOISE_RUNS)/tt_code_255.0

# RESISTANCE
# Outside CI: the loop and settling benches at their worst corners in both
# output ranges, and the static drop along the buffer's supplies at every
# corner, on a resistance-and-capacitance extraction of the drawn buffer.
# build/rc/ holds a scratch copy of the configuration with parasitics = "rc"
# on the buffer, its layout on a copy of the GDS (a layout rebuilt meanwhile
# does not move under the runs) and the supply drop bench. signoff sim exits
# 1 when a row misses or a run fails, so the summary checks that every run
# left its figures and fails on any that did not; any other exit stops the
# target. Two cores leave the machine to the other runs.
.PHONY: resistance
RC_CORNERS := tt,ss_hot,ss_cold,ff_cold,ff_hot
RC_LOOP := loop --corner $(RC_CORNERS) --at code=0,128,255 --at cload=10p,30p --at range=0,1
# The settle bench has a row at 1.62 V, which would double its runs, so each
# corner's own supply is given.
RC_SETTLE_SLOW := settle --corner ss_hot --at vdd=1.62 --at cload=10p,30p --at range=0,1
RC_SETTLE_FAST := settle --corner ff_hot,ff_cold --at vdd=1.98 --at cload=10p,30p --at range=0,1
RC_DROP := supply_drop --corner $(RC_CORNERS) --at code=0,128,255 --at cload=20p
RC_SIM = start=$$(date +%s); status=0; \
	$(SIGNOFF) sim build/rc/rouse_ladder_rc.toml $(2) -j 2 --out build/rc/$(1) > build/rc/$(1).log 2>&1 || status=$$?; \
	echo "$(1): $$(( $$(date +%s) - start )) s, signoff sim exit $$status" | tee -a build/rc/times.txt; \
	test $$status -le 1

resistance: layout
	rm -rf build/rc
	mkdir -p build/rc
	cp build/layout/buffer.gds build/rc/buffer.gds
	sed -e '/^name = "buffer"/,/^\[/{/^parasitics *=/d;s|^layout = .*|layout = "build/rc/buffer.gds"\nparasitics = "rc"|;}' \
		signoff/rouse_ladder.toml > build/rc/rouse_ladder_rc.toml
	printf '\n[[bench]]\nname = "supply_drop"\ndeck = "benches/supply_drop.sp"\npost = "%s"\n' \
		'tclsh scripts/supply_drop.tcl $$SIGNOFF_DIR/supply_nodes.txt $$SIGNOFF_DIR/cells.spice' \
		>> build/rc/rouse_ladder_rc.toml
	test "$$(grep -c '^parasitics = "rc"' build/rc/rouse_ladder_rc.toml)" = 1
	grep -q '^layout = "build/rc/buffer.gds"' build/rc/rouse_ladder_rc.toml
	$(SIGNOFF) validate build/rc/rouse_ladder_rc.toml
	$(call RC_SIM,loop,$(RC_LOOP))
	$(call RC_SIM,settle_slow,$(RC_SETTLE_SLOW))
	$(call RC_SIM,settle_fast,$(RC_SETTLE_FAST))
	$(call RC_SIM,supply_drop,$(RC_DROP))
	$(TCLSH) scripts/rc_summary.tcl build/rc/summary.txt \
		loop:build/rc/loop:$(RC_CORNERS):0,128,255:10p,30p:0,1 \
		settle:build/rc/settle_slow:ss_hot:-:10p,30p:0,1 \
		settle:build/rc/settle_fast:ff_hot,ff_cold:-:10p,30p:0,1 \
		supply_drop:build/rc/supply_drop:$(RC_CORNERS):0,128,255:20p
	@echo "summary: build/rc/summary.txt"

# MIM OVERLAP
# Outside CI, design review X1: Magic counts the metal3-metal4 capacitance
# over each MIM on top of the device. A fresh capacitance-only extraction of
# a copy of the GDS, a copy of its netlist less the MIMs' share of the
# plate-to-plate parasitics (scripts/mim_overlap.tcl says how), and the loop
# bench at its worst corners on both, each given to a scratch configuration
# as the buffer's own extraction (extracted = "path"). Two cores leave the
# machine to the other runs.
.PHONY: mim-overlap
MIM_TECH := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech
MIM_LOOP := loop --corner ff_cold,ss_hot,tt --at code=0,128 --at cload=10p,30p

mim-overlap: layout
	rm -rf build/mim
	mkdir -p build/mim
	cp build/layout/buffer.gds build/mim/buffer.gds
	sed -e '/^name = "buffer"/,/^\[/s|^layout = .*|layout = "build/mim/buffer.gds"|' \
		signoff/buffer.toml > build/mim/buffer.toml
	grep -q '^layout = "build/mim/buffer.gds"' build/mim/buffer.toml
	$(SIGNOFF) extract build/mim/buffer.toml buffer --to build/mim/extracted --out build/mim/extract
	cp build/mim/extracted/buffer.spice build/mim/buffer_with.spice
	$(TCLSH) scripts/mim_overlap.tcl strip $(MIM_TECH) build/mim/buffer_with.spice \
		build/mim/buffer_without.spice build/mim/overlap.txt
	for view in with without; do \
		sed -e '/^name = "buffer"/,/^\[/{/^parasitics *=/d;s|^layout = .*|layout = "build/mim/buffer.gds"\nextracted = "build/mim/buffer_'$$view'.spice"|;}' \
			signoff/rouse_ladder.toml > build/mim/rouse_ladder_$$view.toml || exit 1; \
		grep -q "^extracted = \"build/mim/buffer_$$view.spice\"" build/mim/rouse_ladder_$$view.toml || exit 1; \
	done
	for view in with without; do \
		status=0; \
		$(SIGNOFF) sim build/mim/rouse_ladder_$$view.toml $(MIM_LOOP) -j 2 --out build/mim/loop_$$view \
			> build/mim/loop_$$view.log 2>&1 || status=$$?; \
		echo "loop_$$view: signoff sim exit $$status"; \
		test $$status -le 1 || exit 1; \
	done
	$(TCLSH) scripts/mim_overlap.tcl compare build/mim/loop_with build/mim/loop_without build/mim/compare.txt

# DESIGN EQUATIONS
# Outside CI: the datasheet's design equations evaluated on the operating
# point at tt and ss_hot and set against the loop benches (schematic and
# extracted), the inner loop bench and the model bench's edges and settling
# times at the same corners. Two cores leave the machine to the other runs.
.PHONY: equations
EQ_CORNERS := tt,ss_hot
EQ_LOOP := --corner $(EQ_CORNERS) --at code=128 --at cload=20p,30p -j 2

equations: layout model
	rm -rf build/equations
	$(SIGNOFF) sim analysis/operating_point.toml operating_point --corner $(EQ_CORNERS) -j 2 \
		--out build/equations/op
	$(SIGNOFF) sim signoff/schematic.toml loop $(EQ_LOOP) --out build/equations/loop_schematic
	$(SIGNOFF) sim signoff/rouse_ladder.toml loop $(EQ_LOOP) --out build/equations/loop
	$(SIGNOFF) sim signoff/schematic.toml inner_loop $(EQ_LOOP) --out build/equations/inner
	$(SIGNOFF) sim signoff/rouse_ladder.toml model --corner $(EQ_CORNERS) -j 2 --out build/equations/model
	$(TCLSH) scripts/design_equations.tcl build/equations > build/equations/equations.txt
	@cat build/equations/equations.txt

# CROSSING CORNERS
# Kept out of signoff/ so that CI does not run it. Two cores leave the
# machine to the other runs.
crossings: layout
	$(SIGNOFF) run crossings/crossings.toml -j 2 --out build/crossings
	$(SIGNOFF) run crossings/headroom.toml -j 2 --out build/crossings_headroom

# SECOND OUTPUT RANGE
# Outside CI, which cannot afford them: the rows of RANGE = 1 and the
# references' 5 Ohm, on the extracted buffer and on the schematic, with the
# planted divider fault. Both configurations run even when the first fails, so that each
# leaves its record. Two cores leave the machine to the other runs.
.PHONY: range

range: layout
	status=0; \
	$(SIGNOFF) run range/range.toml -j 2 --out build/range || status=1; \
	$(SIGNOFF) run range/schematic.toml -j 2 --out build/range_schematic || status=1; \
	exit $$status

clean:
	rm -rf build
