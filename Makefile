# lucentblock build, benches and checks

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := pixel line_sink reference bias ota caparray branch feedback phases
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON ?= python3
CONFIG := signoff/lucentblock.toml

.PHONY: all deps netlists logic frame test check clean

all: deps netlists logic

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

# the post script's table of the sixteen pairs is kept in the run folder
frame: all
	signoff sim $(CONFIG) frame --corner tt
	cat build/signoff/lucentblock.sim.frame/spec/frame/tt/post.log

test: all
	$(PYTHON) -m pytest -q tests

check: test
	signoff run $(CONFIG)

clean:
	rm -rf build spec

# drawn OTA: Magic writes the GDS, and its own configuration signs it off
.PHONY: layout check-ota
all: layout
layout: build/layout/ota.gds
check: check-ota

build/layout/ota.gds: layout/ota.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ota.tcl < /dev/null > build/layout/ota.log
	@test -s $@

check-ota: test layout
	signoff run signoff/ota.toml
