PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# CROSSINGS OF THE RANGES
CROSSINGS := ff_hot_low_supply ss_hot ff_cold ff_cold_low_supply ss_cold_passives_low ss_hot_passives_low \
	ff_hot_passives_high
CROSSING_BENCHES := bias:startup bias:wakeup frontend:ratio ota:loop integrator:integrator \
	comparator:comparator comparator:comparator_timing phasegen:phasegen analog:power analog:powerdown bias:supply
CROSSING_RUNS := $(foreach pair,$(CROSSING_BENCHES),$(foreach corner,$(CROSSINGS),\
	build/crossings/$(lastword $(subst :, ,$(pair)))/$(corner).status))
empty :=
comma := ,

.PHONY: setup gmid rtl params modes mode-runs overloads overload-runs gds extract layout-png plots timing agreement typical test pytest signoff release review corner-mismatch crossings crossing-runs supply pending clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

gmid: setup
	$(PYTHON) bench/gmid.py --temps 27,-20,60

rtl:
	mkdir -p build/rtl
	iverilog -g2012 -Wall -I rtl -o build/rtl/cosim.vvp bench/cosim_top.sv rtl/thermo_ctrl.sv
	yosys -q -p "read_slang -I rtl rtl/thermo_ctrl.sv; synth -top thermo_ctrl; stat" -l build/rtl/synth.log

params: setup extract
	PYTHONPATH=bench $(PYTHON) -m runners.params

gds:
	$(PYTHON) layout/frontend.py
	$(PYTHON) layout/sampler.py

extract: gds
	signoff extract signoff/frontend.toml frontend
	signoff extract signoff/sampler.toml sampler

layout-png: gds
	$(PYTHON) doc/layout_png.py

plots: setup extract
	$(PYTHON) doc/plots.py

timing: setup
	$(PYTHON) doc/timing.py

# RUN is the folder of a finished `signoff run signoff/thermo.toml`, NAME its name for the title
RUN ?= build/signoff/thermo
agreement: setup
	@test -n "$(NAME)" || { echo "NAME must name the sign-off run"; exit 1; }
	$(PYTHON) doc/agreement.py --run $(RUN) --name "$(NAME)"

typical: setup rtl
	signoff sim signoff/thermo.toml conversion --corner tt

pytest: setup
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, which is printed whole once all have
# ended. The thermo run sets the wall time, and the others fill the cores that its runs leave free.
signoff: setup rtl gds
	@rm -rf build/logs; mkdir -p build/logs; for config in $(CONFIGS); do name=$$(basename $$config .toml); \
		( signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & \
	done; wait; status=0; for config in $(CONFIGS); do name=$$(basename $$config .toml); \
		echo "==== signoff run $$config"; cat build/logs/$$name.log; \
		[ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || { echo "signoff run $$config: failed"; status=1; }; \
	done; exit $$status

# the release bars on top of the whole run: nothing may stand open
release: setup rtl gds
	@status=0; for config in $(CONFIGS); do signoff run $$config --release || status=1; done; exit $$status

review: setup
	bash bench/review.sh

# The integrator and comparator rows run their 30 samples at tt only, and the model bench takes
# their bounds as its sigmas at every corner. This checks the sigmas at the other two corners.
corner-mismatch: setup gds
	@status=0; for corner in ss_cold ff_hot; do \
		signoff sim signoff/thermo.toml integrator comparator --corner $$corner --samples 30 -j 3 \
			--out build/mismatch_$$corner || status=1; \
	done; exit $$status

# A missed row makes signoff sim exit non-zero, so each run keeps its status and the table
# generator fails on a run that left no table.
crossings:
	rm -rf build/crossings
	$(MAKE) --no-print-directory -j 3 crossing-runs
	$(PYTHON) bench/crossings.py --config bench/crossings.toml --runs build/crossings \
		--corners $(subst $(empty) $(empty),$(comma),$(CROSSINGS)) \
		$(addprefix --bench ,$(CROSSING_BENCHES)) --output doc/crossings.rst

crossing-runs: $(CROSSING_RUNS)

build/crossings/%.status:
	@mkdir -p $(@D)
	signoff sim bench/crossings.toml $(firstword $(subst /, ,$*)) --corner $(lastword $(subst /, ,$*)) \
		--samples 0 -j 1 --out build/crossings/$* > build/crossings/$*.log 2>&1; echo $$? > $@

# Outside CI: three 128-cycle conversions and the model's block runs at 1.62, 1.8 and 1.98 V.
supply: setup extract
	$(PYTHON) bench/supply.py --workdir build/supply

# SECOND-ORDER RUNS OUTSIDE CI
# Fast readings at the other two corners, fine readings at tt and one fast reading with the kit's
# mismatch from a fixed seed. Each run keeps its status, and the table lists misses and failures too.
MODE_RUNS := fast.ss_cold fast.ff_hot fine.tt fast_mismatch.tt
MODES_NOTE := Runs of make modes, schematic blocks with the extracted front end, each against the model's block runs at its own corner. The mismatch run draws the kit's device mismatch from seed 1 and gives the model both otas' offsets read from its own waveforms (OUT - VCM at the end of each P1, OUT2 - VCM at the end of the reset), relative to the nominal run's.
modes:
	rm -rf build/modes
	$(MAKE) --no-print-directory -j 2 mode-runs
	$(PYTHON) bench/modes.py $(foreach run,$(MODE_RUNS),--run $(run)=build/modes/$(run)) --output doc/modes.rst \
		--note "$(MODES_NOTE)"

mode-runs: $(foreach run,$(MODE_RUNS),build/modes/$(run).status)

build/modes/%.status:
	@mkdir -p $(@D)
	signoff sim signoff/thermo.toml $(firstword $(subst ., ,$*)) --corner $(lastword $(subst ., ,$*)) \
		--out build/modes/$* > build/modes/$*.log 2>&1; echo $$? > $@

# FIRST-ORDER OVERLOAD RUNS, FULL LENGTH AGAINST CUT SHORT
# The overload run of each corner at full length and cut short, as the conversion bench runs it in
# CI. Each log ends with its status; the target fails if any run failed.
OVERLOAD_CORNERS := tt ss_cold ff_hot
overloads:
	rm -rf build/overloads
	$(MAKE) --no-print-directory -j 2 overload-runs
	@status=0; for corner in $(OVERLOAD_CORNERS); do echo "$$corner: exit $$(cat build/overloads/$$corner.status)"; \
		grep -E "short run|  (full|short) |_difference_mv|cpu_share|Error|differs|reversed" \
			build/overloads/$$corner/spec/overloads/$$corner/command.log || status=1; \
		[ "$$(cat build/overloads/$$corner.status)" = 0 ] || status=1; done; exit $$status

overload-runs: $(foreach corner,$(OVERLOAD_CORNERS),build/overloads/$(corner).status)

build/overloads/%.status:
	@mkdir -p $(@D)
	signoff sim signoff/thermo.toml overloads --corner $* --out build/overloads/$* > build/overloads/$*.log 2>&1; \
		echo $$? > $@

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: pytest signoff pending

clean:
	rm -rf build
