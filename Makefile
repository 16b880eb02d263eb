PYTHON ?= python3
CONFIG := signoff/goulitclock.toml
CORNER ?= typ

.PHONY: deps test unit signoff lock lock-whole plots tuning clean

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# unit tests, then the whole sign-off
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# closed loop at one corner, as signoff runs it
lock:
	signoff sim $(CONFIG) lock --corner $(CORNER)

# settling on the whole transistor deck; takes over an hour, run by hand and recorded in README.md
lock-whole:
	$(PYTHON) benches/run_whole.py --corner $(CORNER)

tuning:
	$(PYTHON) benches/tuning.py --corner $(CORNER)

plots:
	$(PYTHON) benches/plots.py

clean:
	rm -rf build
