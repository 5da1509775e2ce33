SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/touqgen.toml
DETECTOR_CONFIG := signoff/touqgen_bbpd.toml
CORNER ?= typ
FIN ?= 600

RTL := $(sort $(wildcard rtl/*.sv))
MODELS := $(patsubst models/%.va,build/models/%.osdi,$(wildcard models/*.va))
COSIM := build/cosim/touqgen_cosim.so

.PHONY: all setup build test pytest signoff pending loop loop-full line behavioural-loop \
        reset logic flow jitter spacing power update duty detector model plots clean

all: build

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# BUILD
build: $(COSIM) $(MODELS)

# ngspice's vlnggen names the library after the first .v file and builds in the current folder.
# It exits 0 when Verilator or the compiler fails, so the old library is removed first and the
# log is searched for errors.
$(COSIM): cosim/touqgen_cosim.v $(RTL)
	mkdir -p build/cosim
	rm -f $@
	cd build/cosim && rm -rf touqgen_cosim_obj_dir && \
	  ngspice vlnggen $(abspath cosim/touqgen_cosim.v) $(abspath $(RTL)) > vlnggen.log 2>&1 || \
	  { tail -20 vlnggen.log; exit 1; }
	! grep -E '%Error|error:|\*\*\*' build/cosim/vlnggen.log
	test -f $@

build/models/%.osdi: models/%.va
	mkdir -p build/models
	openvaf -o $@ $<

# TESTS
test: build pytest pending signoff

pytest:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "signoff/pending:"
	@grep -v '^#' signoff/pending

signoff:
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run $(DETECTOR_CONFIG)

# MAIN JOB
loop: build
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER) --at fin_mhz=$(FIN)
	$(PYTHON) scripts/plot_lock.py build/signoff/touqgen.sim.loop/spec/loop/$(CORNER)_fin_mhz_$(FIN).0/settling \
	  --title "behavioural settling run, $(CORNER), $(FIN) MHz" --run "behavioural stages" \
	  --out build/lock_settling_$(CORNER)_$(FIN).png

behavioural-loop: build
	$(PYTHON) benches/behavioural_loop.py --fin-mhz $(FIN)

# The whole settling run on transistors, where CI runs the behavioural settling run and ten
# reference cycles instead. It runs outside signoff, whose time-out fits the CI run, in build/hand/CORNER.
loop-full: build
	TOUQGEN_LOOP=full TOUQGEN_CORNER=$(CORNER) SIGNOFF_FIN_MHZ=$(FIN) $(PYTHON) benches/loop.py loop
	$(PYTHON) scripts/plot_lock.py build/hand/$(CORNER) \
	  --title "transistor loop, $(CORNER), $(FIN) MHz" --out build/lock_transient_$(CORNER)_$(FIN).png

# BENCHES
line:
	$(SIGNOFF) sim $(CONFIG) line --corner $(CORNER)

spacing:
	$(SIGNOFF) sim $(CONFIG) spacing --corner $(CORNER) --samples 0

jitter:
	$(SIGNOFF) sim $(CONFIG) jitter --corner slow --at fin_mhz=$(FIN)

power:
	$(SIGNOFF) sim $(CONFIG) power --corner typ --at fin_mhz=600

update:
	$(SIGNOFF) sim $(CONFIG) update --corner $(CORNER) --at fin_mhz=$(FIN)

# One point of the duty rows. Each --at takes one parameter, because a comma there separates
# that parameter's values.
DUTY ?= 45
duty:
	$(SIGNOFF) sim $(CONFIG) duty --corner $(CORNER) --at fin_mhz=$(FIN) --at duty_in_pct=$(DUTY)

detector:
	$(SIGNOFF) sim $(CONFIG) detector --corner typ --samples 0

model:
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)

reset:
	$(PYTHON) tests/logic/run.py reset

logic:
	$(PYTHON) tests/logic/run.py logic

flow:
	bash flow/run.sh
	klayout -zz -r flow/plot_layout.py

# PLOTS
# Each plot is made from the run folder of the bench that it names.
plots:
	$(PYTHON) scripts/plot_tuning.py build/signoff/touqgen.sim.line/spec/line/typ/code_table.csv
	$(PYTHON) scripts/plot_noise.py build/signoff/touqgen.sim.jitter/spec/jitter --fin-mhz 600

clean:
	rm -rf build
