# lean-duplex: build, benches and tests.  `make lane` and `make test` each do
# all the set-up they need on a fresh machine of this kind.
PY      ?= python3
CORNER  ?= tt_1v20_25c
STAMP   := build/.setup
BLOCK_BENCHES := $(basename $(notdir $(wildcard benches/*.sp)))

.PHONY: all setup channel lane lane-behavioural lane-corners test pytest signoff $(addprefix bench-,$(BLOCK_BENCHES)) clean

all: lane

# Set-up: the Python packages the project imports; the kit, ngspice and signoff
# come with the machine and are checked here, not installed.
$(STAMP): requirements.txt
	@command -v ngspice >/dev/null || { echo "setup: ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "setup: signoff (the project's sign-off tool) is missing"; exit 1; }
	@test -d "$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" || { echo "setup: the ihp-sg13g2 kit is missing under PDK_ROOT"; exit 1; }
	$(PY) -m pip install --no-cache-dir -q -r requirements.txt
	@mkdir -p build && touch $@

setup: $(STAMP)

# The channel model writes circuits/channel.sp and circuits/rep_line_fit.sp
# (generated, committed with their generator) and the channel plots.
channel: $(STAMP)
	$(PY) model/channel.py
	$(PY) model/channel.py --check

# The whole lane at one corner on transistors (default typical).
lane: $(STAMP)
	signoff sim signoff/lane.toml lane --corner $(CORNER)

# The lane with the behavioural near end (benches, checkers and measurements).
lane-behavioural: $(STAMP)
	$(PY) benches/lane.py --behavioural

# The lane at the slow and fast corners (printed, pending until the logic finds their codes).
lane-corners: $(STAMP)
	signoff sim signoff/lane.toml lane --corner ss_1v14_125c
	signoff sim signoff/lane.toml lane --corner ff_1v26_m40c

# One block bench at one corner: make bench-drv_sst CORNER=ss_1v14_125c
$(addprefix bench-,$(BLOCK_BENCHES)): bench-%: $(STAMP)
	$(PY) benches/run_block.py benches/$*.sp --corner $(CORNER)

pytest: $(STAMP)
	$(PY) -m pytest -q tests

# The README's test command: the project's tests, then signoff on each configuration.
signoff: $(STAMP)
	@for c in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

test: pytest signoff

clean:
	rm -rf build
