CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF ?= signoff
TCLSH ?= tclsh
PYTHON_EXE ?= python3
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
	$(TCLSH) scripts/plot.tcl build/main/spec/settle/tt_cload_20p/settle.txt \
		build/main/settle_tt.png "Time (ns)" "VOUT (V)" 1e9 1 0 2100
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
test: build layout model
	$(TCLSH) tests/all.tcl
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# DATASHEET PLOTS
# Settling is drawn at tt and on the slowest corner of each edge (ss_hot
# rising, ff_hot falling), carry at tt and on the fast, hot corner where its
# glitch is largest, and the model against the transistors at tt and at
# ff_cold, where they differ most. Two cores leave the machine to the other
# runs.
SETTLE_RUNS := build/plots/settle/spec/settle
CARRY_RUNS := build/plots/carry/spec/carry

plots: layout model
	rm -rf build/plots
	$(SIGNOFF) sim signoff/rouse_ladder.toml settle --corner tt,ss_hot,ff_hot --at cload=10p,20p,30p \
		-j 2 --out build/plots/settle
	$(SIGNOFF) sim signoff/rouse_ladder.toml loop --corner ss_hot --at cload=30p --at code=128 \
		-j 2 --out build/plots/loop_ss_hot
	$(SIGNOFF) sim signoff/rouse_ladder.toml loop --corner ff_cold --at cload=10p --at code=128 \
		-j 2 --out build/plots/loop_ff_cold
	$(SIGNOFF) sim signoff/rouse_ladder.toml linearity --corner tt --samples 0 -j 2 --out build/plots/linearity
	$(SIGNOFF) sim signoff/rouse_ladder.toml carry --corner tt,ff_hot --at cload=30p --at carry=7 \
		-j 2 --out build/plots/carry
	$(SIGNOFF) sim analysis/psrr.toml psrr --corner tt -j 2 --out build/plots/psrr
	$(SIGNOFF) sim signoff/rouse_ladder.toml model --corner tt,ff_cold -j 2 --out build/plots/model
	$(TCLSH) scripts/plot.tcl $(SETTLE_RUNS)/tt_cload_20p/settle.txt \
		doc/settle_tt.png "Time (ns)" "VOUT (V)" 1e9 1 0 2100
	$(TCLSH) scripts/settle_edge.tcl doc/settle_rise.png 100e-9 1.1e-6 \
		$(SETTLE_RUNS)/tt_cload_10p $(SETTLE_RUNS)/tt_cload_30p \
		$(SETTLE_RUNS)/ss_hot_cload_10p $(SETTLE_RUNS)/ss_hot_cload_30p
	$(TCLSH) scripts/settle_edge.tcl doc/settle_fall.png 1.1e-6 2.1e-6 \
		$(SETTLE_RUNS)/tt_cload_10p $(SETTLE_RUNS)/tt_cload_30p \
		$(SETTLE_RUNS)/ff_hot_cload_10p $(SETTLE_RUNS)/ff_hot_cload_30p
	$(TCLSH) scripts/loop_plot.tcl doc/loop_gain.png \
		build/plots/loop_ss_hot/spec/loop/ss_hot_cload_30p_code_128.0 \
		build/plots/loop_ff_cold/spec/loop/ff_cold_cload_10p_code_128.0
	$(TCLSH) scripts/linearity_plot.tcl build/plots/linearity/spec/linearity/tt/linearity.txt \
		doc/linearity_tt.png
	$(TCLSH) scripts/carry_plot.tcl doc/carry.png 100e-9 500e-9 900e-9 \
		$(CARRY_RUNS)/tt_carry_7.0_cload_30p $(CARRY_RUNS)/ff_hot_carry_7.0_cload_30p \
		$(CARRY_RUNS)/ff_hot_carry_7.0_cload_30p_vdd_1.62
	$(TCLSH) scripts/psrr_plot.tcl build/plots/psrr/spec/psrr/tt doc/psrr_tt.png
	$(TCLSH) scripts/model_plot.tcl doc/model_steps.png \
		build/plots/model/spec/model/tt build/plots/model/spec/model/ff_cold

# CROSSING CORNERS
# Kept out of signoff/ so that CI does not run it. Two cores leave the
# machine to the other runs.
crossings: layout
	$(SIGNOFF) run crossings/crossings.toml -j 2 --out build/crossings
	$(SIGNOFF) run crossings/headroom.toml -j 2 --out build/crossings_headroom

clean:
	rm -rf build
