CONFIG := signoff/modulator.toml

.PHONY: all setup test budget tt timing layout crossed flow plots signoff ci clean

all: test budget

setup:
	python3 -m pip install --no-cache-dir --quiet --disable-pip-version-check -r requirements.txt

test: setup
	mkdir -p build
	python3 -m pytest -q

budget:
	python3 -m model.budget

# the whole modulator at the typical corner, the three dc tests
tt: layout
	signoff sim $(CONFIG) dc --corner tt --samples 0

# cost of a 10-clock dc run at the slow corner
timing: layout
	DC_CLOCKS=10 signoff sim $(CONFIG) dc --corner slow --at dc=0 --samples 0

# drawn cells, into build/layout, and their extracted netlists with the fingers merged, into
# build/merged (the netlists that signoff checks against the schematic and the benches simulate)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := fosca_ota_amp fosca_ota_cmfb fosca_bias_branch fosca_integrator1

layout:
	mkdir -p build/layout build/merged
	# magic exits 0 after a script error, so a GDS or netlist that was not written anew fails the target
	for cell in $(DRAWN); do \
	  rm -f build/layout/$$cell.gds; \
	  $(MAGIC) layout/$$cell.tcl > build/layout/$$cell.log 2>&1; \
	  test -s build/layout/$$cell.gds || { tail -20 build/layout/$$cell.log; exit 1; }; \
	done
	for cell in $(DRAWN); do \
	  CELL=$$cell $(MAGIC) layout/extract.tcl > build/merged/$$cell.log 2>&1; \
	  test -s build/merged/$$cell.flat.spice || { tail -20 build/merged/$$cell.log; exit 1; }; \
	  python3 layout/merge.py build/merged/$$cell.flat.spice build/merged/$$cell.spice || exit 1; \
	done
	$(or $(PYTHON_EXE),python3) layout/png.py

# crossings of the supply, temperature and process ranges, outside CI
CROSSINGS := ss_high_cold,ss_low_hot,ff_low_hot,ff_low_cold,ss_rc_low,ff_rc_high

crossed:
	signoff sim crossed/crossed.toml startup ota_ac range settle comparator phase_gen wake --corner $(CROSSINGS) --out build/crossed/blocks
	DC_CLOCKS=64 signoff sim crossed/crossed.toml dc --corner $(CROSSINGS) --at dc=0,0.5 --out build/crossed/dc

# the decimator through the stock OpenROAD flow, into build/flow
flow:
	python3 benches/flow.py

# the datasheet's curves, from the run folders of a signoff run (or RUNS=OUT/spec of a signoff sim)
RUNS ?= build/signoff/modulator/spec

plots:
	python3 doc/plots.py $(RUNS)

signoff: layout
	signoff run $(CONFIG)

ci:
	bash .ci/run

clean:
	rm -rf build
