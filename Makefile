PYTHON ?= python3
CORNER ?= tt
export TMPDIR := /tmp

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -ec

RTL := rtl/medal_ctrl.sv
COSIM_RTL := rtl/medal_cosim.sv $(RTL)

.PHONY: all setup build cosim loop loop-full test unit logic lint logic-bench model divider dco \
        buffer noise crossings signoff results cpu figures area wires wires-table crossings-table noise-table plots plot-dco plot-loop plot-loop-full plot-noise tables clean

all: loop

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt

build: setup cosim

cosim: build/cosim/medal_cosim.so

build/cosim/medal_cosim.so: $(COSIM_RTL) cosim/build.sh
	cosim/build.sh

# closed loop at one corner in two runs, settling on the fitted oscillator and divider,
# then ten reference cycles on transistors alone
loop: setup cosim
	MEDAL_CORNER=$(CORNER) $(PYTHON) benches/loop_two_run.py
	$(PYTHON) benches/loop_plot.py build/loop_two_run/$(CORNER)/settling/loop_cycles.csv \
	    build/loop_two_run/$(CORNER)/lock_$(CORNER).png

loop-full: setup cosim
	MEDAL_CORNER=$(CORNER) $(PYTHON) benches/loop.py
	$(PYTHON) benches/loop_plot.py build/loop/$(CORNER)/loop_cycles.csv \
	    build/loop/$(CORNER)/lock_$(CORNER)_transistors.png

test: setup unit logic lint signoff

unit: setup
	$(PYTHON) -m pytest -q tests

logic: setup
	$(PYTHON) tests/logic/run_smoke.py

lint:
	verilator --lint-only -Wall --top-module medal_ctrl $(RTL)
	verilator --lint-only -Wall --top-module medal_cosim $(COSIM_RTL)
	yosys -q -p "read_verilog -sv $(RTL); synth -top medal_ctrl"
	yosys -q -p "read_slang $(RTL); synth -top medal_ctrl"

logic-bench: setup
	$(PYTHON) benches/logic.py

model: setup
	MEDAL_CORNER=$(CORNER) $(PYTHON) benches/model.py

divider: setup
	MEDAL_CORNER=$(CORNER) $(PYTHON) benches/divider.py

dco: setup
	MEDAL_CORNER=$(CORNER) $(PYTHON) benches/dco.py

buffer: setup
	MEDAL_CORNER=$(CORNER) $(PYTHON) benches/buffer_check.py

# the duty bench at one corner with seeds 1 to 8 and the typed tail sample, and the residue at every code
# of seed 1, kept out of CI
.PHONY: duty-full
duty-full: setup
	MEDAL_CORNER=$(CORNER) MEDAL_DUTY_SEEDS=1,2,3,4,5,6,7,8,tail $(PYTHON) benches/duty.py --residue all

# phase noise of the DCO at one code, for example make noise CORNER=tt CODE="11 20 34"
CODE ?= 11 20 34
noise: setup
	MEDAL_CORNER=$(CORNER) $(PYTHON) -m medal.noise $(CORNER) $(CODE)

signoff: setup cosim
	signoff run signoff/medal.toml

# results table of the README from a signoff run, for example
# make results VALUES=build/signoff/medal/spec/values.csv LABEL="the CI run of ..."
VALUES ?= build/signoff/medal/spec/values.csv
results:
	$(PYTHON) tools/results_table.py $(VALUES) --label "$(LABEL)"

cpu:
	$(PYTHON) tools/cpu_table.py $(RUN) $(CI_LOG) --label "$(LABEL)"

figures:
	$(PYTHON) tools/figures_table.py $(RUN)/spec --label "$(LABEL)"

area:
	$(PYTHON) tools/area.py

# the dco and loop benches with every wire load doubled, into build/signoff/medal.sim.BENCH/
wires: setup cosim
	signoff sim signoff/medal.toml dco --corner $(CORNER) --at wirescale=2
	signoff sim signoff/medal.toml loop --corner $(CORNER) --at wirescale=2

wires-table:
	$(PYTHON) tools/wires_table.py $(RUN)/spec $(DOUBLED) --single-label "$(LABEL)" --doubled-label "$(DOUBLED_LABEL)"

# crossings of the specification's ranges, run by hand and kept out of CI
# name: process, supply (V), temperature (C), rfactor and cfactor
CROSSINGS := ss_cold ff_hot_low_supply ff_cold_passives_high ss_hot_passives_low
crossing_ss_cold := ss 0.665 -40 1.15
crossing_ff_hot_low_supply := ff 0.665 105 0.85
crossing_ff_cold_passives_high := ff 0.735 -40 1.15
crossing_ss_hot_passives_low := ss 0.665 105 0.85

# the benches take a corner from the same variables that signoff sets, and build their own
# header from it when no header is handed over
at_crossing = SIGNOFF_CORNER=$(1) SIGNOFF_PROCESS=$(word 1,$(crossing_$(1))) \
    SIGNOFF_VDD=$(word 2,$(crossing_$(1))) SIGNOFF_TEMP=$(word 3,$(crossing_$(1))) \
    SIGNOFF_RFACTOR=$(word 4,$(crossing_$(1))) SIGNOFF_CFACTOR=$(word 4,$(crossing_$(1))) \
    SIGNOFF_WIRESCALE=1 SIGNOFF_DIR=build/crossings/$(1)/$(2)

crossings: setup $(addprefix build/crossings/,$(addsuffix /figures.txt,$(CROSSINGS)))

build/crossings/%/figures.txt: spice/dco.sp spice/buffer.sp spice/driver.sp benches/dco.py \
    benches/buffer_check.py medal/dco.py medal/spice.py medal/measure.py
	@test -n "$(crossing_$*)" || { echo "no crossing named $*" >&2; exit 1; }
	mkdir -p $(@D)
	echo "# $*: $(crossing_$*) (process, supply, temperature, passives)" > $@.part
	$(call at_crossing,$*,dco) $(PYTHON) benches/dco.py | tee $(@D)/dco.txt | sed 's/^/dco./' >> $@.part
	$(call at_crossing,$*,buffer) /usr/bin/time -o $(@D)/buffer_cpu.txt -f "cpu_s = %U %S" \
	    $(PYTHON) benches/buffer_check.py | tee $(@D)/buffer.txt | sed 's/^/buffer_check./' >> $@.part
	awk '{ printf "buffer_check.cpu_s = %.1f\n", $$3 + $$4 }' $(@D)/buffer_cpu.txt >> $@.part
	mv $@.part $@
	cat $@

# the duty bench at each crossing, seed 1 unless DUTY_SEEDS is given, kept out of CI
DUTY_SEEDS ?= 1
.PHONY: duty-crossings
duty-crossings: setup $(addprefix build/crossings/,$(addsuffix /duty.txt,$(CROSSINGS)))

build/crossings/%/duty.txt: spice/duty.sp spice/duty_counter.sp spice/buffer.sp spice/driver.sp benches/duty.py \
    benches/decks/duty.sp medal/duty.py medal/spice.py medal/measure.py medal/mismatch.py model/duty_ring.py
	@test -n "$(crossing_$*)" || { echo "no crossing named $*" >&2; exit 1; }
	mkdir -p $(@D)
	echo "# $*: $(crossing_$*) (process, supply, temperature, passives), seeds $(DUTY_SEEDS)" > $@.part
	$(call at_crossing,$*,duty) MEDAL_DUTY_SEEDS=$(DUTY_SEEDS) $(PYTHON) benches/duty.py --residue all \
	    | sed 's/^/duty./' >> $@.part
	mv $@.part $@
	cat $@

# the only target that writes the committed plots, each from the last run that makes it
plots: plot-dco plot-loop plot-loop-full plot-noise

plot-dco:
	$(PYTHON) tools/plot_dco.py build/dco/$(CORNER)/dco_tuning.csv --corner $(CORNER)

plot-loop:
	$(PYTHON) benches/loop_plot.py build/loop_two_run/$(CORNER)/settling/loop_cycles.csv \
	    doc/plots/lock_$(CORNER).png

plot-loop-full:
	$(PYTHON) benches/loop_plot.py build/loop/$(CORNER)/loop_cycles.csv \
	    doc/plots/lock_$(CORNER)_transistors.png

# crossings table of the README from make crossings
crossings-table:
	$(PYTHON) tools/crossings_table.py build/crossings --label "$(LABEL)"

# phase-noise table of the datasheet from make noise at tt, ss_hot and ff_cold
noise-table:
	$(PYTHON) tools/noise_table.py build/noise --label "$(LABEL)"

plot-noise:
	$(PYTHON) tools/plot_phase_noise.py build/noise/$(CORNER)/dco_noise.json doc/plots/phase_noise_$(CORNER).png

tables: setup
	$(PYTHON) tables/make_tables.py

clean:
	rm -rf build
