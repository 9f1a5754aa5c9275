VENV := build/venv
PYTHON := $(VENV)/bin/python
export PYTHONPATH := $(CURDIR)/python
BUILD := build
PYTHON_EXE ?= python3
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATICS))
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all venv netlists corners channels lane test check slow-temp clean
all: venv netlists corners channels model

include model/model.mk

venv: $(VENV)/done
$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

lane: all
	$(PYTHON) -m laokeen.lane --corner $(or $(CORNER),tt) $(if $(PLOT),--plot $(PLOT))

test: all
	$(PYTHON) -m pytest -q tests

# the layout and the unit tests run beside signoff, because ahead of it their minutes add to the wall
# time; the flow bench waits for the layout on its folder's lock and reuses it when its stamp matches
check: all
	@rm -f $(BUILD)/check_pytest.log $(BUILD)/check_layout.log; \
	$(MAKE) --no-print-directory layout > $(BUILD)/check_layout.log 2>&1 & layout=$$!; \
	$(PYTHON) -m pytest -q tests > $(BUILD)/check_pytest.log 2>&1 & tests=$$!; \
	verdict=0; \
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || verdict=1; done; \
	wait $$tests || verdict=1; \
	wait $$layout || { verdict=1; echo "layout failed:"; }; \
	cat $(BUILD)/check_layout.log; \
	cat $(BUILD)/check_pytest.log; \
	echo "open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$verdict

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

.PHONY: ladder threshold-sweep ladder-reference
ladder: xschem/ladder.sch
netlists: ladder
xschem/ladder.sch: python/laokeen/ladder_gen.py python/laokeen/ladder_table.py $(VENV)/done
	$(PYTHON) -m laokeen.ladder_gen $@

threshold-sweep: all
	$(PYTHON) -m laokeen.ladder sweep --corner all --plot doc/threshold_code.png

ladder-reference: all
	$(PYTHON) -m laokeen.ladder reference --corner all --seeds 20 --droop --record doc/ladder_reference.md

.PHONY: pkdet-law pkdet-sweep
pkdet-law: all
	$(PYTHON) -m laokeen.pklaw --corners tt,ss,ff --folder $(BUILD)/pkdet_law --plot doc/pkdet_law.png
	$(PYTHON) -m laokeen.pktable $(BUILD)/pkdet_law/tt.json

pkdet-sweep: all
	$(PYTHON) -m laokeen.pkbench --corner tt,ss --seeds 50 --folder $(BUILD)/pkdet_sweep --record doc/pkdet_sweep.md

.PHONY: offset-sweep
offset-sweep: all
	$(PYTHON) -m laokeen.offset --sweep tt --seeds 200 --record doc/offset_sweep.md

.PHONY: margin-plot
margin-plot: all
	$(PYTHON) -m laokeen.lane --corner tt --folder $(BUILD)/margin/lane_tt
	$(PYTHON) -m laokeen.lane --corner ss --folder $(BUILD)/margin/lane_ss
	$(PYTHON) -m laokeen.margin --run $(BUILD)/margin/lane_tt --run $(BUILD)/margin/lane_ss --plot doc/margin_long.png

.PHONY: layout flow flow-plot
layout: venv
	$(PYTHON) -m laokeen.flow --work $(BUILD)/flow layout

flow: layout

flow-plot:
	$(PYTHON_EXE) -m laokeen.flow plot --out doc/rx_ctrl_layout.png

.PHONY: model-params trace-plots
model-params: all
	$(PYTHON) -m laokeen.characterise --corner tt --folder $(BUILD)/model_params --out tests/cases/model_tt.params

trace-plots: model
	$(PYTHON) -m laokeen.trace --params tests/cases/model_tt.params --out-dir doc --binary $(BUILD)/model/Vmodel_top --folder $(BUILD)/trace

.PHONY: pkdet-shape
pkdet-shape: all
	$(PYTHON) -m laokeen.pkshape --corners tt,ss,ff --folder $(BUILD)/pkdet_shape --record doc/pkdet_shape.md
