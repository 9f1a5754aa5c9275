VENV := build/venv
PYTHON := $(VENV)/bin/python
export PYTHONPATH := $(CURDIR)/python
BUILD := build
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATICS))
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all venv netlists corners channels lane test check slow-temp clean
all: venv netlists corners channels

venv: $(VENV)/done
$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

lane: all
	$(PYTHON) -m laokeen.lane --corner $(or $(CORNER),tt) $(if $(PLOT),--plot $(PLOT))

test: all
	$(PYTHON) -m pytest -q tests

check: test
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done
	@echo "open items (signoff/pending):"
	@cat signoff/pending

channels: $(BUILD)/channels/ch_long.spice
$(BUILD)/channels/ch_long.spice: python/laokeen/channel.py $(VENV)/done
	$(PYTHON) -m laokeen.channel $(BUILD)/channels > $(BUILD)/channels.log || { cat $(BUILD)/channels.log; exit 1; }

doc/channel_loss.png: python/laokeen/channel.py
	$(PYTHON) -m laokeen.channel $(BUILD)/channels --plot $@ > $(BUILD)/channels.log

slow-temp:
	$(PYTHON) -m laokeen.slowtemp $(BUILD)/slowtemp doc/slow_temperature.md

corners: $(BUILD)/corners/tt.spice
$(BUILD)/corners/tt.spice: python/laokeen/corners.py signoff/rx.limits.toml $(VENV)/done
	$(PYTHON) python/laokeen/corners.py $(BUILD)/corners

netlists: $(NETLISTS)
$(BUILD)/xschem/%.spice: xschem/%.sch $(wildcard xschem/asap7/*.sym)
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	$(XSCHEM) -o $(BUILD)/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

clean:
	rm -rf $(BUILD)
