PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup gmid rtl params gds extract layout-png typical test pytest signoff review pending clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

gmid: setup
	$(PYTHON) bench/gmid.py --temps 27,-20,60

rtl:
	mkdir -p build/rtl
	iverilog -g2012 -Wall -I rtl -o build/rtl/cosim.vvp bench/cosim_top.sv rtl/thermo_ctrl.sv
	yosys -q -p "read_slang -I rtl rtl/thermo_ctrl.sv; synth -top thermo_ctrl; stat" -l build/rtl/synth.log

params: setup extract
	$(PYTHON) -m model.params

gds:
	$(PYTHON) layout/frontend.py

extract: gds
	signoff extract signoff/frontend.toml frontend

layout-png: gds
	$(PYTHON) doc/layout_png.py

typical: setup rtl
	signoff sim signoff/thermo.toml conversion --corner tt

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup rtl gds
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

review: setup
	bash bench/review.sh

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: pytest signoff pending

clean:
	rm -rf build
