# ==========================================================================
# Makefile    Benches, tests and sign-off of the LNA
# ==========================================================================
PYTHON   ?= python3
CONFIGS  := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))

.PHONY: sparam test unit signoff pending clean

# typical-corner S-parameters, noise and trim
sparam:
	signoff sim signoff/lna.toml sparam --corner tt

# what CI runs
test: unit signoff pending

unit:
	PYTHONPATH=. $(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$config; \
	  echo "wall time of signoff run $$config: $$(( $$(date +%s) - start )) s"; \
	done

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf build
