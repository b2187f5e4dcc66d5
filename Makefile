# ==========================================================================
# Makefile    Benches, tests and sign-off of the LNA
# ==========================================================================
PYTHON   ?= python3
CONFIGS  := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))

.PHONY: sparam test unit signoff pending crossings servo plots clean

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

# transistors crossed against passives, outside CI (make -j2 crossings)
CROSSINGS := slow_cold fast_hot ss_low_rc ff_high_rc sf_high_rc sf_low_rc fs_high_rc fs_low_rc

crossings: $(addprefix crossing-,$(CROSSINGS))

crossing-%:
	@mkdir -p build/crossings
	signoff sim -j 1 --out build/crossings/$*/sparam benches/crossings.toml sparam \
	  --corner $* --at vdd=1.7,1.9 > build/crossings/$*.log
	signoff sim -j 1 --out build/crossings/$*/benches benches/crossings.toml \
	  powerup lna_input lna_input_servo lna_ai --corner $* >> build/crossings/$*.log
	@cat build/crossings/$*.log

# loop gain of the input stage's current servo, locked corners and crossings
servo:
	signoff sim -j 1 --out build/servo benches/crossings.toml lna_input_servo \
	  --corner tt,ss_cold,ff_hot,sf_hot,fs_cold,$(shell echo $(CROSSINGS) | tr ' ' ',')

# datasheet plots from the last whole sign-off run
plots:
	PYTHONPATH=. $(PYTHON) scripts/plot_results.py build/signoff/lna/spec/sparam
