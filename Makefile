# Privane build and verification

PYTHON ?= python3
CONFIG := signoff/privane.toml
BENCH ?= rotate
CORNER ?= tt
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: help setup demo test bench signoff crossed lock layout extract layout-plot datasheet-plots input-swing input-skew direction-record cosim seq flow model-yield model-jitter

help: ## list the targets
	@grep -E '^[a-z-]+:.*## ' $(MAKEFILE_LIST) | sed 's/:.*## /\t/'

setup: ## install the Python packages the measurements and tests use
	$(PYTHON) -m pip install --quiet -r requirements.txt

DEMO_RUN := build/signoff/privane.sim.rotate/spec/rotate/tt

demo: setup extract cosim ## run the whole circuit through all 32 codes at tt and print each code's phase
	signoff sim $(CONFIG) rotate --corner tt --samples 0
	@cat $(DEMO_RUN)/post.log

test: setup ## run the measurement tests
	$(PYTHON) -m pytest -q tests

bench: setup extract cosim ## run one bench at one corner (make bench BENCH=steps CORNER=slow_cold)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: setup extract cosim ## run the whole sign-off, every configuration, and print what is still pending
	@status=0; for config in $(CONFIG) $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config || status=1; \
	done; echo "Pending:"; cat signoff/pending; exit $$status

CROSSED := records/crossed.toml
CROSSED_CORNERS ?= slow_cold_bcs fast_hot_low fast_hot_wcs slow_hot_low slow_cold_high fast_cold_high
CROSSED_BENCHES ?= core startup tailnoise steps testbus testmode rotate

crossed: setup extract ## run each block's shortest bench once at the crossed corners, outside CI (about 100 CPU minutes)
	@mkdir -p build/crossed
	@status=0; \
	for corner in $(CROSSED_CORNERS); do \
		for bench in $(CROSSED_BENCHES); do \
			echo "== $$bench at $$corner"; \
			signoff sim $(CROSSED) $$bench --corner $$corner --samples 0 -j 1 --out build/crossed/$${corner}_$$bench \
				> build/crossed/$${corner}_$$bench.log 2>&1 || { echo "run failed"; status=1; }; \
			grep "^row " build/crossed/$${corner}_$$bench.log; \
		done; \
	done; \
	exit $$status

lock: ## compare the locked limits with their copy
	signoff lock

# Every block with a device list and a Magic script under layout/ is drawn and extracted, each against
# its own configuration signoff/BLOCK.toml, whose "merged" variable names the netlist that the benches
# simulate.
BLOCKS ?= $(patsubst layout/%.devices,%,$(wildcard layout/*.devices))

layout: ## draw every block into build/layout/BLOCK.gds (kit PCells, then the block's Magic script)
	mkdir -p build/layout
	@for block in $(BLOCKS); do \
		echo "== layout $$block"; \
		rm -f build/layout/$$block.gds; \
		$(LAYOUT_PYTHON) layout/devices.py $$block build/layout/$${block}_devices.gds || exit 1; \
		$(MAGIC) layout/$$block.tcl < /dev/null > build/layout/$$block.magic.log 2>&1; \
		grep -E "^(wrote|Error)" build/layout/$$block.magic.log; \
		test -s build/layout/$$block.gds || { echo "no build/layout/$$block.gds"; exit 1; }; \
	done

extract: layout ## extract every drawn block, merge each MOS's fingers and name it after its schematic device, into build/extracted/BLOCK.merged.spice
	@for block in $(BLOCKS); do \
		echo "== extract $$block"; \
		signoff extract signoff/$$block.toml -D merged= $$block || exit 1; \
		$(PYTHON) layout/merge_fingers.py build/extracted/$$block.spice build/extracted/$$block.merged.spice cells/$$block.sp || exit 1; \
	done

layout-plot: ## draw doc/BLOCK_layout.png of every drawn block from build/layout/BLOCK.gds
	@for block in $(BLOCKS); do \
		size=480; [ $$block = pi_core ] && size=1600; \
		$(LAYOUT_PYTHON) layout/plot_layout.py build/layout/$$block.gds doc/$${block}_layout.png $$size || exit 1; \
	done

PLOT_SPEC ?= build/signoff/privane/spec
PLOT_RUN ?= signoff run $(CONFIG)

datasheet-plots: setup ## draw the datasheet plots into doc/ from the run tables of a sign-off (PLOT_SPEC=folder PLOT_RUN=its command)
	$(PYTHON) doc/plots.py $(PLOT_SPEC) --run "$(PLOT_RUN)"

# A row fails at the smallest inputs, so signoff exits non-zero there. Go on and write the record anyway.
SWING_SWEEP := signoff sim $(CONFIG) rotate --corner tt --samples 0 -j 2 --at amplitude=0.1,0.05,0.0375,0.025,0.02 --at edge=40p,60p,80p --out build/input_swing

input-swing: setup extract cosim ## run rotate at tt over input amplitude and edge, and write doc/input_swing.rst
	-$(SWING_SWEEP)
	$(PYTHON) doc/input_swing.py build/input_swing/spec --command "$(SWING_SWEEP)"

# Phase 0 takes the extra wire. With matched routes its native codes 0 and 16 lie furthest above the
# grid at tt, and a later input moves them further up. The bench also saves phase 0's pins, so the
# record reads back the delay that the extra wire adds.
SKEW_SWEEP := signoff sim $(CONFIG) rotate --corner tt --samples 0 -j 2 --at extra_phase=0 --at extra_wire=0,5f,10f,20f,40f --out build/input_skew

input-skew: setup extract cosim ## run rotate at tt with extra wire on one phase's inputs, and write doc/input_skew.rst
	@revision=$$(test -z "$$(git status --porcelain -- . ':!doc/input_skew.rst')" && git rev-parse --short HEAD || echo "working tree"); \
	$(SKEW_SWEEP) || echo "the sweep reported a failure, so the record checks each run"; \
	$(PYTHON) doc/input_skew.py build/input_skew/spec --command "$(SKEW_SWEEP)" --revision "$$revision"

cosim: ## compile the sequencer for ngspice's d_cosim into build/rtl/seq_cosim.vvp
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/seq_cosim.vvp -s seq_cosim rtl/seq.sv benches/seq_cosim.sv

seq: ## run the sequencer's Icarus bench against its reference model and print the failure count
	sh tests/seq/run.sh

flow: ## place and route the sequencer with the stock OpenROAD flow in build/flow and print its slack and violations
	sh flow/run.sh

DIRECTION_RUN := signoff sim records/direction.toml direction --corner tt,slow_cold --samples 0 -j 2 --out build/direction

direction-record: setup extract cosim ## codes 5 and 29 reached from below and from above, period by period, into doc/direction_gap.rst
	$(DIRECTION_RUN)
	$(PYTHON) doc/direction_gap.py build/direction/spec doc/direction_gap.rst --command "$(DIRECTION_RUN)"

MODEL_DRAWS ?= 100000

model-yield: setup extract ## phase-error yield of the model over mismatch draws, from its bench at every corner
	signoff sim $(CONFIG) model --corner tt,slow_cold,fast_hot --samples 0 -j 2 --out build/model
	$(PYTHON) -m model.mismatch build/model/spec/model/tt build/model/spec/model/slow_cold build/model/spec/model/fast_hot --draws $(MODEL_DRAWS) --seed 1 --table build/model/yield.csv

model-jitter: setup extract ## jitter spectrum of the model at tt, drawn into doc/model_jitter.png
	signoff sim $(CONFIG) model --corner tt --samples 0 -j 1 --out build/model-jitter
	$(PYTHON) -m model.spectrum build/model-jitter/spec/model/tt doc/model_jitter.png --title "signoff sim signoff/privane.toml model --corner tt --samples 0"
