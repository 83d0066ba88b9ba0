# Galdre channel
PYTHON ?= python3
VENV := build/venv
CONFIG := signoff/galdre.toml
CORNER ?= tt
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
CROSSINGS := ss_cold_3v0,ss_cold_3v6,ff_hot_3v0,ff_hot_3v6_rc_wcs,ss_cold_3v0_rc_bcs
CROSSING_CONFIGS := benches/crossings.toml spice/tb/crossings.toml
CROSSING_JOBS ?= 2
LEAVES := front_end bias blh shaper injection discriminator
GDS := $(LEAVES:%=build/layout/%.gds)

.PHONY: function test signoff bench crossings layout layout-png model sequencer linearity flow clean

# main job: three tester steps through the injection capacitor, at typical
function: $(VENV)/stamp layout sequencer
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim $(CONFIG) function --corner $(CORNER)

test: $(VENV)/stamp
	$(VENV)/bin/python -m pytest -q

# one bench at one corner, for example: make bench BENCH=channel CORNER=slow
bench: $(VENV)/stamp layout model sequencer
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: $(VENV)/stamp layout model sequencer
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run $(CONFIG)

# every channel and block bench once at each crossing corner, CROSSING_JOBS runs at a time, into doc/crossings.md
crossings: $(VENV)/stamp layout model sequencer
	rm -rf build/crossings
	mkdir -p build/crossings
	$(VENV)/bin/python -m galdre.crossings commands $(CROSSING_CONFIGS) --corners $(CROSSINGS) > build/crossings/commands
	-PATH="$(CURDIR)/$(VENV)/bin:$$PATH" xargs -P $(CROSSING_JOBS) -I COMMAND sh -c COMMAND < build/crossings/commands
	$(VENV)/bin/python -m galdre.crossings report $(CROSSING_CONFIGS) --corners $(CROSSINGS) --output doc/crossings.md

# the channel model and the sequencer image that the function bench co-simulates
model: build/model/channel.osdi

build/model/channel.osdi: model/channel.va
	mkdir -p build/model
	openvaf model/channel.va -o $@

sequencer: build/sequencer/sequencer.vvp

build/sequencer/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/sequencer
	iverilog -g2012 -o $@ rtl/sequencer.sv

# the stock OpenROAD flow on the sequencer, with its slack at slow and fast
flow:
	flow/run.sh

# the model's full linearity record at each corner, from a model bench run there, and its plot
LINEARITY_CORNERS := tt slow fast
linearity: $(VENV)/stamp layout model
	rm -rf build/linearity
	mkdir -p build/linearity
	for corner in $(LINEARITY_CORNERS); do \
	  PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim $(CONFIG) model --corner $$corner --out build/linearity/run_$$corner \
	    > build/linearity/run_$$corner.log 2>&1 & \
	done; wait
	$(VENV)/bin/python -m galdre.linearity $(foreach corner,$(LINEARITY_CORNERS),$(corner)=build/linearity/run_$(corner)/spec/model/$(corner)) \
	  --output build/linearity --plot doc/inl.png

# the drawn leaves, from the kit's PCells; their picture for the documents
layout: $(GDS)

build/layout/%.gds: layout/%.py layout/drawing.py
	$(KLAYOUT_PYTHON) layout/$*.py

layout-png: layout
	$(KLAYOUT_PYTHON) layout/pictures.py

$(VENV)/stamp: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q -r requirements.txt
	touch $@

clean:
	rm -rf build
