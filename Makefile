# refbuf
CONFIG := signoff/refbuf.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: typical test pytest layout lub signoff stab-corners crossings model-records plots clean

typical: layout
	signoff sim $(CONFIG) track --corner tt --samples 0
	signoff sim $(CONFIG) stab --corner tt --samples 0

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# the drawn core, which signoff/amp_core.toml judges; the kit's PCells need KLayout's Python
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

layout:
	$(LAYOUT_PYTHON) layout/amp_core.py

# LU.b as the rule is written, on its own; signoff/refbuf.toml runs the same measurement as a row
lub: layout
	$(LAYOUT_PYTHON) layout/lub.py build/amp_core.gds --cell amp_core --limit 20 --require

# every configuration, whole; the last line of each run is its verdict
signoff: layout
	@set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config; \
	done

# each block's shortest bench at the crossings of the ranges, outside CI
CROSSING_BENCHES := bias_ref core headroom offset stab supervisor low_supply

# A missed row does not stop the loop, so that every bench's figures are written; the
# target fails at the end if any bench did.
crossings: layout
	@mkdir -p build
	@rm -f build/crossings.txt
	@status=0; for bench in $(CROSSING_BENCHES); do \
	  signoff sim signoff/crossings/crossings.toml $$bench --samples 0 >> build/crossings.txt 2>&1 || status=1; \
	done; cat build/crossings.txt; exit $$status

# margins over 100 pF to 5 nF and settling against step size, through the model at every corner
model-records: layout
	signoff sim $(CONFIG) model
	$(PYTHON) model/records.py build/signoff/refbuf.sim.model/spec/model --out build/records | tee build/records.txt

# the datasheet's plots, from the records of the last `make signoff`; needs matplotlib
plots:
	$(PYTHON) doc/plots.py --runs build/signoff/refbuf --out doc

# longer sweep, outside CI
stab-corners:
	signoff sim $(CONFIG) stab

clean:
	rm -rf build
