# ==========================================================================
# Makefile    Benches, tests and sign-off of the LNA
# ==========================================================================
PYTHON   ?= python3
CONFIGS  := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))

.PHONY: sparam test unit model layout layout-plots layout-currents signoff pending crossings servo currents stages package-sweep package-substrate curves curve-plots records record-plots clean

# typical-corner S-parameters, noise and trim
sparam:
	signoff sim signoff/lna.toml sparam --corner tt

# what CI runs
test: model unit layout signoff pending

unit: model
	PYTHONPATH=. $(PYTHON) -m pytest -q tests

# behavioural model, compiled for ngspice's osdi
model: build/model/lna_model.osdi

build/model/lna_model.osdi: model/lna_model.va
	@mkdir -p build/model
	openvaf $< -o $@

# drawn lna_dac and lna_ai, into build/layout
layout:
	$(PYTHON) layout/lna_layout.py

# pictures of the drawn cells for the datasheet
layout-plots: layout
	$(PYTHON) layout/plot_layout.py build/layout/lna_dac.gds doc/layout_lna_dac.png
	$(PYTHON) layout/plot_layout.py build/layout/lna_ai.gds doc/layout_lna_ai.png

# branch currents that size the drawn cells' vias, and G/gm, outside CI
layout-currents:
	signoff sim -j 1 --out build/layout-currents layout/branch_currents.toml branches --corner ff_hot,fs_cold

# Both configurations run side by side, each with its own log, which is
# printed whole once both have ended.
signoff:
	@mkdir -p build; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( start=$$(date +%s); signoff run $$config > build/$$name.signoff.log 2>&1; status=$$?; \
	    echo "wall time of signoff run $$config: $$(( $$(date +%s) - start )) s" >> build/$$name.signoff.log; \
	    exit $$status ) & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf build

# transistors crossed against passives, outside CI (make -j2 crossings)
CROSSINGS := slow_cold fast_hot ss_low_rc ff_high_rc sf_high_rc sf_low_rc fs_high_rc fs_low_rc

crossings: $(addprefix crossing-,$(CROSSINGS))

crossing-%: layout
	@mkdir -p build/crossings
	signoff sim -j 1 --out build/crossings/$*/sparam benches/crossings.toml sparam \
	  --corner $* --at vdd=1.7,1.9 > build/crossings/$*.log
	signoff sim -j 1 --out build/crossings/$*/benches benches/crossings.toml \
	  powerup wakeup lna_input lna_input_servo lna_ai lna_currents --corner $* >> build/crossings/$*.log
	@cat build/crossings/$*.log

# loop gain of the input stage's current servo, locked corners and crossings
servo:
	signoff sim -j 1 --out build/servo benches/crossings.toml lna_input_servo \
	  --corner tt,ss_cold,ff_hot,sf_hot,fs_cold,$(shell echo $(CROSSINGS) | tr ' ' ',')

# each block's supply current at codes 0, 16 and 31, locked corners
currents:
	signoff sim -j 1 --out build/currents benches/crossings.toml lna_currents \
	  --corner tt,ss_cold,ff_hot,sf_hot,fs_cold

# compression of the input stage, the gain stage and the follower, each on
# its own block bench, at tt
stages: layout
	signoff sim -j 1 --out build/stages benches/stages.toml stage_compression --corner tt

# largest ground wire that keeps K above 1 at tt and ff_hot, outside CI,
# then the package bench with the substrate at 0.1 and 10 times its estimate
package-sweep: layout
	signoff sim benches/package_sweep.toml package_sweep --corner tt,ff_hot -j 2
	$(MAKE) --no-print-directory package-substrate

package-substrate: layout
	signoff sim benches/package_sweep.toml package --corner tt,ff_hot -j 2 --at substrate_scale=0.1,10

# S21, S11 and NF curves and the trim curve at the locked corners, outside CI.
# The corners run two at a time whatever -j is given, because the cores are
# shared with other work.
CURVE_CORNERS := tt ss_cold ff_hot sf_hot fs_cold

curves:
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory -j2 $(addprefix curve-,$(CURVE_CORNERS)) && \
	$(MAKE) --no-print-directory curve-plots; status=$$?; \
	echo "wall time of make curves: $$(( $$(date +%s) - start )) s"; exit $$status

curve-%: layout
	@mkdir -p build/curves
	@signoff sim -j 1 --out build/curves/$* benches/curves.toml curves --corner $* \
	  > build/curves/$*.log 2>&1; status=$$?; cat build/curves/$*.log; exit $$status

# datasheet curves from the last make curves
curve-plots:
	PYTHONPATH=. $(PYTHON) scripts/plot_curves.py build/curves

# Records on the model at the locked corners, outside CI: trim table, S21
# over a fine supply and temperature grid, and the compression curve.
records:
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory -j2 $(addprefix record-,$(CURVE_CORNERS)) && \
	$(MAKE) --no-print-directory record-plots; status=$$?; \
	echo "wall time of make records: $$(( $$(date +%s) - start )) s"; exit $$status

record-%: layout model
	@mkdir -p build/records
	@signoff sim -j 1 --out build/records/$* benches/records.toml records --corner $* \
	  > build/records/$*.log 2>&1; status=$$?; cat build/records/$*.log; exit $$status

# datasheet plots and tables from the last make records
record-plots:
	PYTHONPATH=. $(PYTHON) scripts/plot_records.py build/records
