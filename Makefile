PYTHON ?= python3
CONFIG := signoff/goulitclock.toml
LAYOUT_CONFIG := signoff/vco_core.toml
PDK_ROOT ?= /opt/pdk
CORNER ?= typ

.PHONY: deps test unit signoff layout extract layout-signoff layout-plot lock lock-whole plots tuning logic flow cold-start rtl-check quad fit noise-plots model vco pump stress clean

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# unit tests, then the whole sign-off
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: extract
	signoff run $(CONFIG)
	signoff run $(LAYOUT_CONFIG)

# VCO core drawn from the kit's cells, and its own analog sign-off
layout:
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd out=build/gds/vco_core.gds -r layout/vco_core.py

# Magic's extraction through signoff (build/magic), with its parallel fingers merged into the netlist that
# both configurations and the hand runs simulate
EXTRACTED := build/extracted/vco_core_merged.spice

extract: layout
	signoff extract $(LAYOUT_CONFIG) -D merged= --to build/magic --out build/signoff/vco_core.magic
	mkdir -p build/extracted
	$(PYTHON) layout/merge_parallel.py build/magic/vco_core.spice $(EXTRACTED)

# the same, only when the layout script, the schematic or the merge changed (for the benches by hand)
$(EXTRACTED): layout/vco_core.py spice/vco_core.sp layout/merge_parallel.py
	$(MAKE) extract

layout-signoff: extract
	signoff run $(LAYOUT_CONFIG)

layout-plot: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd gds=build/gds/vco_core.gds -rd png=doc/plots/vco_core_layout.png -r layout/plot.py

# closed loop at one corner, as signoff runs it
lock: $(EXTRACTED)
	signoff sim $(CONFIG) lock --corner $(CORNER)

# settling on the whole transistor deck; takes over an hour, run by hand and recorded in README.md
lock-whole: $(EXTRACTED)
	$(PYTHON) benches/run_whole.py --corner $(CORNER)

tuning: $(EXTRACTED)
	$(PYTHON) benches/tuning.py --corner $(CORNER)

# logic against the loop model: cocotb cases and the Icarus reset test
logic: $(EXTRACTED)
	signoff sim $(CONFIG) logic --corner typ

# phase-noise table and predictor package over corners, bands and codes; about 40 minutes on 3 processes
fit: $(EXTRACTED)
	$(PYTHON) model/fit.py --workers 3

noise-plots: $(EXTRACTED)
	$(PYTHON) benches/noise_plots.py --run --corner $(CORNER)

# one bench at one corner while designing
model: $(EXTRACTED)
	signoff sim $(CONFIG) model --corner $(CORNER)

vco: $(EXTRACTED)
	signoff sim $(CONFIG) vco vcogain --corner $(CORNER)

pump: $(EXTRACTED)
	signoff sim $(CONFIG) pump --corner $(CORNER)

stress: $(EXTRACTED)
	signoff sim $(CONFIG) stress --corner fast --at temp=125

quad: $(EXTRACTED)
	signoff sim $(CONFIG) quad --corner slow

cold-start:
	$(PYTHON) tb/cold_start.py

# the logic through the kit's stock OpenROAD flow, timing, power and the kit's DRC deck; into build/flow
flow:
	$(PYTHON) flow/run.py

rtl-check:
	yosys -q -p "read_slang rtl/*.sv; synth -top ctrl_top; check -assert; select -assert-none t:\$$dlatch t:\$$_DLATCH_*"

plots:
	$(PYTHON) benches/plots.py

clean:
	rm -rf build
