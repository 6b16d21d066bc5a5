PYTHON ?= python3
CORNER ?= tt
export TMPDIR ?= /tmp

.PHONY: all loop test unit logic lint signoff plots tables cosim loop-full clean

all: loop

cosim: build/cosim/medal_cosim.so

build/cosim/medal_cosim.so: rtl/medal_cosim.sv rtl/medal_ctrl.sv cosim/build.sh
	cosim/build.sh

# closed loop on transistors at one corner, with its lock plot
loop: cosim
	MEDAL_CORNER=$(CORNER) $(PYTHON) benches/loop.py
	$(PYTHON) benches/loop_plot.py build/loop/$(CORNER)/loop_cycles.csv doc/plots/lock_$(CORNER).png

test: unit logic signoff

unit:
	$(PYTHON) -m pytest -q tests

logic:
	$(PYTHON) tests/logic/run_smoke.py

lint:
	verilator --lint-only -Wall rtl/medal_ctrl.sv
	yosys -q -p "read_slang rtl/medal_ctrl.sv; synth -top medal_ctrl"

signoff: cosim
	signoff run signoff/medal.toml

tables:
	$(PYTHON) tables/make_tables.py

plots:
	$(PYTHON) tools/plot_dco.py build/dco/$(CORNER)/dco_tuning.csv --corner $(CORNER)

clean:
	rm -rf build
