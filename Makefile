# lucentblock build, benches and checks

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := pixel line_sink reference bias ota caparray branch feedback phases
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON ?= python3
CONFIG := signoff/lucentblock.toml

.PHONY: all deps netlists logic logic-bench frame test check clean layout layout-png frame-mismatch crossed model-parameters scene flow datasheet-plots

all: deps netlists logic layout

deps: build/deps.stamp

build/deps.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	@touch $@

netlists: $(NETLISTS)

# xschem needs its own folder in HOME, and a memory undo list when several run at once
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@

logic: build/logic/lucentblock_logic.vvp

build/logic/lucentblock_logic.vvp: $(wildcard rtl/*.sv)
	@mkdir -p build/logic
	iverilog -g2012 -s lucentblock_logic -o $@ $^

# the sequencer's self-checking testbench around the model, with the reset test
logic-bench:
	sh benches/logic_bench.sh build/logic-bench

# drawn cells: each adds its GDS to layout and its picture to layout-png
DRAWN := caparray ota branch feedback reference bias

layout: $(DRAWN:%=build/layout/%.gds)

# Magic waits for input after a script error, so stdin is closed and the GDS checked
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@

layout-png: $(DRAWN:%=doc/%.png)

doc/%.png: build/layout/%.gds layout/render_png.py
	klayout -zz -r layout/render_png.py -rd gds=$< -rd png=$@

# the post script's table of the sixteen pairs is kept in the run folder
frame: all
	signoff sim $(CONFIG) frame --corner tt
	cat build/signoff/lucentblock.sim.frame/spec/frame/tt/post.log

# sequencer through the stock flow: figures on stdout, reports and logs in build/flow
flow:
	flow/run.sh build/flow

test: all
	$(PYTHON) -m pytest -q tests

# The tests and the drawn cells' own sign-offs run beside the whole readout's sign-off, which
# keeps most cores busy only until its last runs; their logs are printed after it, and any
# failure fails check
CELL_CONFIGS := caparray ota branch feedback reference bias

check: all
	@mkdir -p build
	@$(PYTHON) -m pytest -q tests > build/test.log 2>&1 & tests=$$!; \
	pids=""; for cell in $(CELL_CONFIGS); do \
		signoff run signoff/$$cell.toml > build/$$cell.signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; \
	echo "signoff run $(CONFIG)"; signoff run $(CONFIG) || status=1; \
	wait $$tests || status=1; echo "pytest tests"; cat build/test.log; \
	set -- $$pids; for cell in $(CELL_CONFIGS); do \
		wait $$1 || status=1; shift; \
		echo "signoff run signoff/$$cell.toml"; cat build/$$cell.signoff.log; \
	done; \
	exit $$status

clean:
	rm -rf build spec

# Runs recorded in doc/, outside CI: the frame bench over ten mismatch samples at tt, and
# the shortest bench of each block at the crossings of the specification's ranges
frame-mismatch: all
	signoff sim $(CONFIG) frame --corner tt --samples 10 -j 4 --out build/frame-mismatch

CROSSINGS := ss_hot_low,ff_hot_low,ff_cold_high,ss_rc_low,ff_rc_high

crossed: all
	signoff sim crossed/crossed.toml settle loop switches inl power wake --corner $(CROSSINGS) --samples 0 -j 3 --out build/crossed/benches
	signoff sim crossed/crossed.toml gain --corner $(CROSSINGS) --samples 2 -j 3 --out build/crossed/gain

# The model's parameters at tt, from the model bench's block runs, for runs of the model
# outside sign-off (the scene); the file says which run wrote it
model-parameters: all
	signoff sim $(CONFIG) model --corner tt --out build/model-parameters
	cp build/model-parameters/spec/model/tt/model_parameters.txt model/parameters_tt.txt

# A 32x32 scene through the sequencer and the real-number model, rebuilt by OMP. The model
# takes the tt parameters once its bench has written them, and its defaults until then.
SCENE_PARAMETERS := $(wildcard model/parameters_tt.txt)

scene: deps
	$(PYTHON) -m measure.scene --out build/scene $(if $(SCENE_PARAMETERS),--parameters $(SCENE_PARAMETERS))
	cp build/scene/scene.png doc/scene.png

# Datasheet plots from runs at tt, two cores at most. The settle bench runs at 27 C only. The
# noise row is missed in the low range, and signoff sim ends non-zero on a bench whose row is
# missed, so the noise curves are still drawn then; the plot script needs every figure of all
# four runs.
DATASHEET := build/datasheet

datasheet-plots: all
	signoff sim $(CONFIG) inl --corner tt --samples 0 -j 2 --out $(DATASHEET)/inl
	signoff sim $(CONFIG) settle --corner tt --samples 0 --at temp=27 -j 2 --out $(DATASHEET)/settle
	signoff sim $(CONFIG) noise --corner tt --samples 0 -j 2 --out $(DATASHEET)/noise \
		|| echo "signoff sim ended non-zero on the noise bench: its row is missed"
	signoff sim $(CONFIG) wake --corner tt --samples 0 -j 1 --out $(DATASHEET)/wake
	$(PYTHON) doc/plots/plots.py $(DATASHEET) doc
