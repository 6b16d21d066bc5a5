PYTHON ?= python3
CORNER ?= tt
export TMPDIR ?= /tmp

.PHONY: all loop test unit logic lint signoff plots tables cosim loop-full clean

all: loop

cosim: build/cosim/medal_cosim.so

build/cosim/medal_cosim.so: rtl/medal_cosim.sv rtl/medal_ctrl.sv cosim/build.sh
	cosim/build.sh

# closed loop at one corner in two runs: settling on the fitted oscillator and divider,
# then ten reference cycles on transistors alone
loop: cosim
	MEDAL_CORNER=$(CORNER) $(PYTHON) benches/loop_two_run.py
	$(PYTHON) benches/loop_plot.py build/loop_two_run/$(CORNER)/settling/loop_cycles.csv doc/plots/lock_$(CORNER).png

# the whole transistor loop for 128 reference cycles: 112 minutes of CPU at tt
loop-full: cosim
	MEDAL_CORNER=$(CORNER) $(PYTHON) benches/loop.py
	$(PYTHON) benches/loop_plot.py build/loop/$(CORNER)/loop_cycles.csv doc/plots/lock_$(CORNER)_transistors.png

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
