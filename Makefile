VENV := .venv
PYTHON := $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,python3)
export PYTHONPATH := $(CURDIR)

CELLS := cdac_example sar10_dac nfet_finger pfet_finger abba_pair nmos_mirror sar_comparator bootstrap top_switch sar10_switches vcm_decap sar10_core
RINGED := nfet_finger pfet_finger abba_pair nmos_mirror sar_comparator top_switch sar10_switches vcm_decap
GDS := $(CELLS:%=build/gds/%.gds)
SOURCES := $(shell find alrun -name '*.py')

SAR10_JUMPS := 512,142,172,79,57,30,16,8,4,2,1
EXAMPLE_JUMPS := 8,3,2,1,1

.PHONY: all gds setup test signoff demo bench-linearity bench-noise bench-fft bench-offset fft-full post-tracking post-bootstrap post-settling checks check-centroid check-guard check-shield check-coupling check-coupling-extracted check-weights check-noise-hand check-power-hand check-hd2-hand check-goal-fault route-report picture schematics clean

all: gds build/sar_logic.vvp build/sar_clocked.vvp

# SET-UP
$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

setup: $(VENV)/.installed

# LAYOUTS
gds: $(GDS)

build/gds/%.gds: $(SOURCES)
	$(PYTHON) -m alrun.build build/gds $*

picture: build/gds/sar10_core.gds
	$(PYTHON) tools/core_picture.py build/gds/sar10_core.gds doc/sar10_core.png

# LOGIC MODEL
# compiled for d_cosim in the benches (sim_args names this file)
build/sar_logic.vvp: rtl/sar_logic.v
	mkdir -p build
	iverilog -g2012 -o $@ $<

# the same model with its own clock, for the fft bench
build/sar_clocked.vvp: benches/sar_clocked.v rtl/sar_logic.v
	mkdir -p build
	iverilog -g2012 -o $@ benches/sar_clocked.v rtl/sar_logic.v

# CHECKS
# The layout checks read the GDS as built and have no rule to remake it, so that a fault build can
# remake only the cells it patches. make all builds them first; a missing layout fails the check.
test: setup
	$(VENV)/bin/python -m pytest -q tests

check-centroid:
	$(PYTHON) -m alrun.checks.centroid build/gds/sar10_dac.gds sar10_dac --bits 10 --jumps $(SAR10_JUMPS)
	$(PYTHON) -m alrun.checks.centroid build/gds/cdac_example.gds cdac_example --bits 4 --jumps $(EXAMPLE_JUMPS) --off-centre AU,SU
	$(PYTHON) -m alrun.checks.centroid build/gds/sar10_core.gds sar10_core --bits 10 --jumps $(SAR10_JUMPS) --array sar10_dac

# the boost capacitor's well is on X and the well of XP2 and XP3 on CT, both off VDD; in the core
# the bootstrap rings carry the bootstrap's own VDD label although their net is VDDB
check-guard:
	set -e; for cell in $(RINGED); do $(PYTHON) -m alrun.checks.guard build/gds/$$cell.gds $$cell; done
	$(PYTHON) -m alrun.checks.guard build/gds/bootstrap.gds bootstrap --wells CT,X
	$(PYTHON) -m alrun.checks.guard build/gds/sar10_core.gds sar10_core --wells CT,X

check-shield:
	$(PYTHON) -m alrun.checks.shield build/gds/sar10_dac.gds sar10_dac
	$(PYTHON) -m alrun.checks.shield build/gds/sar10_core.gds sar10_core

check-coupling:
	$(PYTHON) -m alrun.checks.coupling build/gds/sar10_dac.gds sar10_dac --bits 10 --jumps $(SAR10_JUMPS)
	$(PYTHON) -m alrun.checks.coupling build/gds/sar10_core.gds sar10_core --bits 10 --jumps $(SAR10_JUMPS)

# reads the netlist that signoff extracts, so it runs after signoff
check-coupling-extracted:
	$(PYTHON) -m alrun.checks.coupling build/gds/sar10_dac.gds sar10_dac --bits 10 --jumps $(SAR10_JUMPS) --extracted build/signoff/sar10/netlists/sar10_dac.spice
	$(PYTHON) -m alrun.checks.coupling build/gds/sar10_core.gds sar10_core --bits 10 --jumps $(SAR10_JUMPS) --extracted build/signoff/sar10/netlists/sar10_core.spice

# compares the weights of the linearity bench on the core at tt with a sum of the DAC's extracted capacitors,
# so it runs after signoff
check-weights:
	$(PYTHON) -m alrun.checks.weights build/signoff/sar10/netlists/sar10_dac.spice build/signoff/sar10/spec/linearity/tt/weights.csv --bits 10 --jumps $(SAR10_JUMPS)

# compares the tt noise figure with the bench's own hand estimate, so it runs after signoff
check-noise-hand:
	$(PYTHON) -m alrun.checks.noise_hand build/signoff/sar10/spec/noise/tt/command.log

# compares the tt power of the fft bench with the VREF energy of its inputs and C V^2 f of the comparator
# and switch drivers, so it runs after signoff
# signoff names the run folder after the corner and the row's parameters
FFT_TT = build/signoff/sar10/spec/fft/tt_ampl_dbfs_-1.0_fs_5000000.0
check-power-hand:
	$(PYTHON) -m alrun.checks.power_hand $(FFT_TT)/command.log $(FFT_TT)/fft_record.csv

# compares the tt HD2 of the tracking bench with omega delta-tau / 4 from the sampling bench, so it runs after signoff
check-hd2-hand:
	$(PYTHON) -m alrun.checks.hd2_hand build/signoff/sar10/spec/tracking/tt/post.log build/signoff/sar10/spec/sampling/tt/run.log

# stands in for the input_pair_half entry on the noise goal, which signoff cannot plant: judges the
# noise that signoff's input_pair_half run measured against the goal's 200 uV. A fault that the goal
# does not catch is a listed miss (signoff/pending) and leaves CI green; a run it cannot read fails.
check-goal-fault:
	@$(PYTHON) -m alrun.checks.goal_fault build/signoff/sar10/faults/input_pair_half/run/spec/noise --figure noise_uv --max 200; \
	code=$$?; if [ $$code -eq 1 ]; then echo "goal-fault: not caught, listed in signoff/pending"; else exit $$code; fi

checks: check-centroid check-guard check-shield check-coupling

# BENCHES
# run by signoff once for each corner and sample, in the project's root, each on one thread
bench-linearity:
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PYTHON) benches/linearity.py

bench-noise:
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PYTHON) benches/noise.py

# the fft bench at SIGNOFF_FS, with the sine at SIGNOFF_AMPL_DBFS
bench-fft: build/sar_clocked.vvp
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PYTHON) benches/fft.py

bench-offset:
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PYTHON) benches/offset.py

# post scripts of the sampling-network decks, run by signoff in the run's folder after each deck
post-tracking:
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PYTHON) benches/tracking.py

post-bootstrap:
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PYTHON) benches/bootstrap.py

post-settling:
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PYTHON) benches/settling.py

# FULL FORM
# 128 samples of 63 cycles in four ngspice runs side by side, on the netlist and header of the last sign-off
CORNER ?= tt
fft-full: build/sar_clocked.vvp
	SIGNOFF_VDD=$$(sed -n 's/^.param vdd=//p' build/signoff/sar10/spec/fft/$(CORNER)/header.spice) \
	SIGNOFF_TEMP=$$(sed -n 's/^.temp //p' build/signoff/sar10/spec/fft/$(CORNER)/header.spice) \
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PYTHON) benches/fft.py --samples 128 --cycles 63 --workers 4 \
	  --header build/signoff/sar10/spec/fft/$(CORNER)/header.spice --netlist build/signoff/sar10/netlists/sar10_core.spice \
	  --workdir build/fft-full/$(CORNER)

route-report: setup
	$(PYTHON) -m alrun.cells.dac --report

signoff: all
	signoff run signoff/sar10.toml

demo: setup
	$(MAKE) schematics
	$(MAKE) all
	$(MAKE) signoff

clean:
	rm -rf build

# SCHEMATICS
schematics:
	$(PYTHON) tools/sar10_dac_schematic.py cells/sar10_dac.spice
	$(PYTHON) tools/comparator_sizing.py cells/sar_comparator.spice
	$(PYTHON) tools/switches_schematic.py cells
	$(PYTHON) tools/decap_schematic.py cells/vcm_decap.spice
	$(PYTHON) tools/core_schematic.py cells/sar10_core.spice
