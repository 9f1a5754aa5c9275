PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/python
BUILD := build
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATICS))
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists corners clean
all: netlists corners

corners: $(BUILD)/corners/tt.spice
$(BUILD)/corners/tt.spice: python/laokeen/corners.py signoff/rx.limits.toml
	$(PYTHON) python/laokeen/corners.py $(BUILD)/corners

netlists: $(NETLISTS)
$(BUILD)/xschem/%.spice: xschem/%.sch $(wildcard xschem/asap7/*.sym)
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	$(XSCHEM) -o $(BUILD)/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

clean:
	rm -rf $(BUILD)
