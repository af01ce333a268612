#==============================================================================
# Makefile  lean-duplex build, benches and tests
#==============================================================================
PY      ?= python3
CORNER  ?= tt_1v20_25c
STAMP   := build/.setup
BLOCK_BENCHES := $(basename $(notdir $(wildcard benches/*.sp)))

.PHONY: all setup layout layout-plots channel lane lane-behavioural lane-corners lane-ref lane-seeds lane-zq-step drift logic flow train blocks echo crossed crossed-blocks test pytest signoff $(addprefix bench-,$(BLOCK_BENCHES)) clean

all: lane

# Set-up: the Python packages the project imports; the kit, ngspice and signoff
# come with the machine and are checked here, not installed.
$(STAMP): requirements.txt
	@command -v ngspice >/dev/null || { echo "setup: ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "setup: signoff (the project's sign-off tool) is missing"; exit 1; }
	@command -v iverilog >/dev/null || { echo "setup: Icarus Verilog (iverilog) is missing"; exit 1; }
	@test -d "$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" || { echo "setup: the ihp-sg13g2 kit is missing under PDK_ROOT"; exit 1; }
	$(PY) -m pip install --no-cache-dir -q -r requirements.txt
	@mkdir -p build && touch $@

setup: $(STAMP)

# The drawn cells: mux4_ea and predrv, GDS in build/gds (never committed), and their plots.
KLAYOUT_PY ?= $(or $(PYTHON_EXE),python3)
layout: $(STAMP)
	$(KLAYOUT_PY) layout/mux4_predrv.py build/gds

layout-plots: layout
	for c in mux4_ea predrv; do $(KLAYOUT_PY) layout/plot.py build/gds/$$c.gds doc/plots/layout_$$c.png || exit 1; done

# The channel model writes circuits/channel.sp and circuits/rep_line_fit.sp
# (generated, committed with their generator) and the channel plots.
channel: $(STAMP)
	$(PY) model/channel.py
	$(PY) model/channel.py --check

# The whole lane at one corner on transistors (default typical).
lane: $(STAMP) layout
	signoff sim signoff/lane.toml lane --corner $(CORNER)

# The lane with the behavioural near end (benches, checkers and measurements).
lane-behavioural: $(STAMP)
	$(PY) benches/lane.py --behavioural

# The lane at the slow and fast corners (printed, pending until the logic finds their codes).
lane-corners: $(STAMP) layout
	signoff sim signoff/lane.toml lane --corner ss_1v14_125c
	signoff sim signoff/lane.toml lane --corner ff_1v26_m40c

# The lane at tt as signoff runs it, kept in build/lane/ref: the reference for the runs
# below and its netlist, with mux4_ea and predrv extracted.  benches/lane.py alone would
# simulate predrv as schematic against predrv_rep's loads from predrv's extraction,
# which shuts the eye; these runs take the reference's header and netlist instead.
LANE_REF := build/lane/ref/spec/lane/tt_1v20_25c
lane-ref: $(STAMP) layout
	signoff sim signoff/lane.toml lane --corner tt_1v20_25c --out build/lane/ref

ON_REF = SIGNOFF_HEADER=$(LANE_REF)/header.spice SIGNOFF_NETLIST=$(LANE_REF)/cells.spice

# The lane at tt with two more PRBS seed pairs (far, near), outside CI; README records them.
lane-seeds: lane-ref
	mkdir -p build/lane/seeds_115a build/lane/seeds_632b
	$(ON_REF) SIGNOFF_DIR=build/lane/seeds_115a $(PY) benches/lane.py --corner tt_1v20_25c --seeds 0x11 0x5A
	$(ON_REF) SIGNOFF_DIR=build/lane/seeds_632b $(PY) benches/lane.py --corner tt_1v20_25c --seeds 0x63 0x2B

# The lane at tt with pu and pd one LSB up and back on tx_ck150 edges during the PRBS
# (design review R4), outside CI.
lane-zq-step: lane-ref
	mkdir -p build/lane/zq_step_tt
	$(ON_REF) SIGNOFF_DIR=build/lane/zq_step_tt $(PY) benches/lane.py --corner tt_1v20_25c --zq-step

# The own-echo bench at one corner.
echo: $(STAMP) layout
	signoff sim signoff/lane.toml echo --corner $(CORNER)

# The blocks, the model and the logic's training at one corner.
blocks: $(STAMP) layout
	signoff sim signoff/lane.toml blocks --corner $(CORNER)

# The logic's self-checking bench around the model, and the reset test (Icarus).
logic: $(STAMP)
	$(PY) benches/logic.py

# The logic through the kit's stock OpenROAD flow (build/flow), its figures and plot.
flow: $(STAMP)
	$(PY) flow/run.py --plot doc/plots/flow_lane_logic.png

# The logic's training on the stated model sets, with its trace plots.
train: $(STAMP)
	for k in slow typical fast; do $(PY) benches/train.py --stated $$k --plot doc/plots/training_trace_$$k.png; done

# Each block's shortest bench at the crossed corners (outside CI; doc/crossed_corners.md).
CROSSED ?= x_ss_1v14_m40c x_ff_1v14_125c x_ss_rbcs_1v20_25c x_ff_rwcs_1v20_25c
crossed: $(STAMP)
	for c in $(CROSSED); do for b in $(BLOCK_BENCHES); do $(PY) benches/run_block.py benches/$$b.sp --corner $$c || exit 1; done; done

# The blocks bench (the model's block runs, training, calibrated impedance, delay span) at the
# crossed corners, outside CI (doc/crossed_corners.md): signoff's netlist of a tt blocks run
# (mux4_ea and predrv extracted; the cells do not change with the corner) under each crossing's
# header, the four side by side; each log in build/blocks/CORNER/blocks.log, a failure named.
BLOCKS_REF := build/blocks/ref/spec/blocks/tt_1v20_25c
crossed-blocks: $(STAMP) layout
	signoff sim signoff/lane.toml blocks --corner tt_1v20_25c --out build/blocks/ref
	@for c in $(CROSSED); do mkdir -p build/blocks/$$c && $(PY) benches/spice.py header $$c > build/blocks/$$c/header.spice || exit 1; done
	@for c in $(CROSSED); do ( SIGNOFF_HEADER=build/blocks/$$c/header.spice SIGNOFF_NETLIST=$(BLOCKS_REF)/cells.spice \
	  SIGNOFF_DIR=build/blocks/$$c $(PY) benches/blocks.py --corner $$c > build/blocks/$$c/blocks.log 2>&1; \
	  echo $$? > build/blocks/$$c/rc ) & done; wait
	@rc=0; for c in $(CROSSED); do r=$$(cat build/blocks/$$c/rc); echo "== $$c: blocks bench exit $$r"; \
	  grep -E '^(pu_code|pd_code|trim_code|delay_code|r_pu_ohm|r_pd_ohm|delay_span_ui|model_eye_width_ui|dc_sparse_retries|train_margin_mv) =' build/blocks/$$c/blocks.log; \
	  [ "$$r" = 0 ] || { tail -3 build/blocks/$$c/blocks.log; rc=1; }; done; exit $$rc

# The lane while the supply or the junction moves after training, with the delay where the
# tracking loop takes it; mission entry at the slow corner; the loop's reach between the
# ends of the ranges; the clock path's instants against supply and temperature
# (benches/drift.py), outside CI, on the netlist of a tt blocks run (mux4_ea and predrv
# extracted); log in build/drift/drift.log.
drift: $(STAMP) layout
	signoff sim signoff/lane.toml blocks --corner tt_1v20_25c --out build/blocks/ref
	mkdir -p build/drift
	$(PY) benches/drift.py --netlist $(BLOCKS_REF)/cells.spice --workdir build/drift > build/drift/drift.log 2>&1; \
	  rc=$$?; cat build/drift/drift.log; exit $$rc

# One block bench at one corner: make bench-drv_sst CORNER=ss_1v14_125c
$(addprefix bench-,$(BLOCK_BENCHES)): bench-%: $(STAMP)
	$(PY) benches/run_block.py benches/$*.sp --corner $(CORNER)

pytest: $(STAMP)
	$(PY) -m pytest -q tests

# The README's test command: the project's tests, then signoff on each configuration.
# The configurations run side by side (each log printed whole when all have ended);
# any one that fails fails the target.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# signoff's slots: no more than the cores (CI's machine may have 2)
NPROC   := $(shell nproc)
signoff: $(STAMP) layout
	@mkdir -p build/logs && rm -f build/logs/signoff_*.log build/logs/signoff_*.rc
	@for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  ( signoff run $$c -j $(NPROC) > build/logs/signoff_$$n.log 2>&1; echo $$? > build/logs/signoff_$$n.rc ) & \
	done; wait
	@rc=0; for c in $(CONFIGS); do n=$$(basename $$c .toml); echo "== signoff run $$c"; \
	  cat build/logs/signoff_$$n.log; r=$$(cat build/logs/signoff_$$n.rc 2>/dev/null || echo 1); \
	  [ "$$r" = 0 ] || { echo "== signoff run $$c exited $$r"; rc=1; }; done; exit $$rc

test: pytest signoff

clean:
	rm -rf build
