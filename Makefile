# refbuf
CONFIG := signoff/refbuf.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: typical test pytest signoff stab-corners clean

typical:
	signoff sim $(CONFIG) track --corner tt --samples 0
	signoff sim $(CONFIG) stab --corner tt --samples 0

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration, whole; the last line of each run is its verdict
signoff:
	@set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config; \
	done

# longer sweep, outside CI
stab-corners:
	signoff sim $(CONFIG) stab

clean:
	rm -rf build
