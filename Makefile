# Galdre channel
PYTHON ?= python3
VENV := build/venv
CONFIG := signoff/galdre.toml
CORNER ?= tt

.PHONY: function test signoff bench clean

# main job: three tester steps through the injection capacitor, at typical
function: $(VENV)/stamp
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim $(CONFIG) function --corner $(CORNER)

test: $(VENV)/stamp
	$(VENV)/bin/python -m pytest -q

# one bench at one corner, for example: make bench BENCH=channel CORNER=slow
bench: $(VENV)/stamp
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: $(VENV)/stamp
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run $(CONFIG)

$(VENV)/stamp: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q -r requirements.txt
	touch $@

clean:
	rm -rf build
