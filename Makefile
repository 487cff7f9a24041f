# fusesense build, simulation and tests

CONFIG   := signoff/fusesense.toml
CORNER   ?= tt
JOBS     ?= $(shell nproc)
PYTHON   ?= python3
VENV     := build/venv

.PHONY: all rtl read sim signoff check venv clean

all: rtl layout

# RTL FOR D_COSIM
build/rtl/fs_seq.vvp: rtl/fs_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# The sixteen-fuse build. Its parameter is read back from the image, so that an override that
# missed leaves no eight-fuse image under this name.
build/rtl/fs_seq_pairs.vvp: rtl/fs_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -Pfs_seq.PAIRS=1 -o $@ $<
	@grep -Eq '^\S+ \.param/l "PAIRS" .*\+C4<0*1>;' $@ \
	  || { rm -f $@; echo "rtl: $@ was not built with PAIRS = 1"; exit 1; }

rtl: build/rtl/fs_seq.vvp build/rtl/fs_seq_pairs.vvp

# LAYOUT
# Magic draws each block with the kit's device generators, its .mag files into build/layout/NAME/
# and its GDS to build/layout/NAME.gds. The macros (fs_readpath and its sixteen-fuse build) are
# placed from the leaves, so they come last.
MAGIC_RC      := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_MACROS := $(basename $(notdir $(wildcard layout/fs_readpath*.tcl)))
LAYOUT_LEAVES := $(filter-out $(LAYOUT_MACROS),$(basename $(notdir $(wildcard layout/fs_*.tcl))))

.PHONY: layout layout-png

layout:
	@mkdir -p build/layout
	@for block in $(LAYOUT_LEAVES) $(LAYOUT_MACROS); do \
	  echo "magic: layout/$$block.tcl"; \
	  magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/$$block.tcl < /dev/null > build/layout/$$block.log 2>&1 \
	    || { cat build/layout/$$block.log; echo "layout: $$block failed"; exit 1; }; \
	done

# The picture needs KLayout's Python module, which $$PYTHON_EXE has.
layout-png: layout
	$(PYTHON_EXE) layout/plot_layout.py build/layout/fs_core.gds doc/fs_core_layout.png
	$(PYTHON_EXE) layout/plot_layout.py build/layout/fs_readpath.gds doc/fs_readpath_layout.png --cell fs_readpath --width 640
	$(PYTHON_EXE) layout/plot_layout.py build/layout/fs_readpath16.gds doc/fs_readpath16_layout.png --cell fs_readpath16 --width 640

# WHOLE-CIRCUIT READ AT TYPICAL
read: rtl layout
	signoff sim $(CONFIG) top --corner tt --at temp=27 -j $(JOBS) --out build/signoff/read

# ONE BENCH AT ONE CORNER
sim: rtl layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) -j $(JOBS) --out build/signoff/sim_$(BENCH)

# FULL SIGN-OFF
signoff: rtl layout
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  signoff run $$config -j $(JOBS) || exit 1; \
	done

# EXTRACTED LEAVES
# After a signoff run of $(CONFIG): every bench at tt must simulate each drawn leaf that it holds as
# Magic's extraction, defined once. The logic benches hold no netlist. The sixteen-fuse build:
# make extracted SPEC=build/signoff/fusesense_pairs/spec LEAVES="fs_mirror fs_fusesel16 fs_core"
.PHONY: extracted

LEAVES ?= fs_mirror fs_fusesel fs_core

extracted:
	$(PYTHON) benches/extracted.py $(SPEC) --corner tt --no-cells seqbench seqreset flow --leaves $(LEAVES)

# DATASHEET CURVES
# Drawn from the figures of a whole signoff run of $(CONFIG), by default the last one in build/.
# It also prints the offset sigmas with their 95 % upper bounds, the core's from CORE_SPEC.
SPEC      ?= build/signoff/fusesense/spec
CORE_SPEC ?= build/signoff/fs_core/spec

.PHONY: plots

plots: venv
	$(VENV)/bin/python model/plot_datasheet.py $(SPEC) doc --bounds $(SPEC) $(CORE_SPEC)

# SEQUENCER THROUGH THE STOCK FLOW
# One thread unless NUM_CORES is given; the flow writes under build/flow.
.PHONY: flow

flow:
	bash flow/run.sh

# CROSSINGS
# The preamp, latch and sequencer path at the crossings of the supply, temperature and process
# ranges, once before the corners are closed and never in CI. make -j 2 crossings runs every bench
# at every point, prints the figures and fails at the end if any run failed.
CROSSINGS_CONFIG  := crossings/crossings.toml
CROSSINGS_BENCHES := top recovery offset latch cosim bias idle
CROSSINGS_POINTS  := ss_hot ff_hot_low ff_cold_low sf_cold sf_hot fs_cold fs_hot ss_res_low ff_res_high
CROSSINGS_RUNS    := $(foreach bench,$(CROSSINGS_BENCHES),$(foreach point,$(CROSSINGS_POINTS),build/crossings/$(bench)/$(point).log))

# Each point runs at its own temperature, because the recovery and function rows would otherwise
# sweep -40 and 125 C at every corner.
CROSSINGS_TEMP_ss_hot      := 125
CROSSINGS_TEMP_ff_hot_low  := 125
CROSSINGS_TEMP_ff_cold_low := -40
CROSSINGS_TEMP_sf_cold     := -40
CROSSINGS_TEMP_sf_hot      := 125
CROSSINGS_TEMP_fs_cold     := -40
CROSSINGS_TEMP_fs_hot      := 125
CROSSINGS_TEMP_ss_res_low  := -40
CROSSINGS_TEMP_ff_res_high := 125

# --samples 0 drops the offset bench's 30-sample rows and runs it once at nominal matching
CROSSINGS_SAMPLES_offset   := --samples 0

# A run fails when signoff sim fails or a figure is missing: a bench that gives up prints
# NAME=none, and signoff sim still exits 0 where no row holds the figure.
CROSSINGS_FIGURES_top      := bit_errors
CROSSINGS_FIGURES_recovery := t_settle_ns
CROSSINGS_FIGURES_offset   := offset_mv offset_top_mv offset_t1k_mv
CROSSINGS_FIGURES_latch    := t_decide_ns q_pos q_neg
CROSSINGS_FIGURES_cosim    := word_errors t_sel_strobe_ns
CROSSINGS_FIGURES_bias     := wake_ns idle_ua i_fuse_ua
CROSSINGS_FIGURES_idle     := idle_ua

.PHONY: crossings $(CROSSINGS_RUNS)

$(CROSSINGS_RUNS): build/crossings/%.log: | rtl layout
	@mkdir -p $(@D)
	signoff sim $(CROSSINGS_CONFIG) $(*D) --corner $(*F) --at temp=$(CROSSINGS_TEMP_$(*F)) \
	  $(CROSSINGS_SAMPLES_$(*D)) -j 1 --out build/crossings/$* > $@ 2>&1; echo $$? > build/crossings/$*.rc
	@for figure in $(CROSSINGS_FIGURES_$(*D)); do \
	  grep -Eq " $$figure=[-+]?[0-9.]" $@ || { echo "crossings: $$figure missing" >> $@; echo 1 > build/crossings/$*.rc; }; \
	done

crossings: $(CROSSINGS_RUNS)
	@for run in $(CROSSINGS_RUNS:.log=); do grep -v '^Not a sign-off' $$run.log; done
	@failed=""; \
	for run in $(CROSSINGS_RUNS:.log=); do \
	  [ "$$(cat $$run.rc 2>/dev/null)" = 0 ] || failed="$$failed $$run"; \
	done; \
	if [ -n "$$failed" ]; then echo "crossings: failed runs:$$failed"; exit 1; fi

# PYTHON PACKAGES
# The model needs numpy and scipy, the datasheet's plots matplotlib, the tests pytest.
PACKAGES := pytest==9.2.0 numpy==2.4.6 scipy==1.17.1 matplotlib==3.11.2

$(VENV)/packages.txt:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet $(PACKAGES)
	echo "$(PACKAGES)" > $@

venv: $(VENV)/packages.txt

# TESTS

check: rtl venv
	$(VENV)/bin/pytest -q tests

clean:
	rm -rf build
