# Anicor: chopper-stabilised instrumentation amplifier, SKY130.
#   make sim      the main job: the gain bench at typical, printing the chopped gain
#   make test     the project's own tests, then signoff run on each configuration
#   make gmid     gm/ID tables of the kit's devices at the three corners (build/gmid)
#   make layout   the drawn core, build/gds/anicor_core.gds (layout/anicor_core.py)
#   make plot     its picture for the README, docs/anicor_core.png
#   make sweeps   the runs outside CI (the crossings), whose results are in docs/sweeps.md
#   make datasheet-runs  the datasheet's benches outside CI (sweeps/datasheet.toml), build/datasheet
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all sim test pytest signoff gmid sweeps deps clean layout plot datasheet-runs

all: test

deps:
	$(PYTHON) -m pip install --quiet pytest numpy gdstk matplotlib

sim:
	signoff sim signoff/anicor.toml gain --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

layout:
	$(PYTHON) layout/anicor_core.py --out build/gds/anicor_core.gds

plot: layout
	$(PYTHON) layout/plot_core.py --gds build/gds/anicor_core.gds --out docs/anicor_core.png

signoff: layout
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done
	@echo "== signoff/pending: figures not yet met, and parts of the specification not built yet"
	@cat signoff/pending

test: pytest signoff

gmid:
	$(PYTHON) -m anicor.gmid --out build/gmid

# every bench once at each crossing; dc (five mismatch samples) one crossing at a time, as
# `signoff sim` without --corner draws a row's samples at the first crossing only
SWEEP_BENCHES := clkgen bias power latch trimstep loop startup noise gain cmgain
SWEEP_CROSSINGS := ss_hot_hv ff_cold_lv ss_lowrc ff_highrc ff_hot_lv ss_cold_hv
sweeps: layout
	@mkdir -p build/sweeps
	@set -e; for b in $(SWEEP_BENCHES); do echo "== $$b"; \
	  signoff sim sweeps/crossings.toml $$b --out build/sweeps/$$b | tee build/sweeps/$$b.log; done
	@set -e; for c in $(SWEEP_CROSSINGS); do echo "== dc at $$c"; \
	  signoff sim sweeps/crossings.toml dc --corner $$c --out build/sweeps/dc_$$c \
	  | tee build/sweeps/dc_$$c.log; done

# the datasheet's benches at the three corners, swing also at 1.62 V; psrr (10 samples) and
# ripple (20) one corner at a time, as `signoff sim` draws a row's samples at one corner
datasheet-runs: layout
	@mkdir -p build/datasheet
	@set -e; for b in zin settle swing; do echo "== $$b"; \
	  signoff sim sweeps/datasheet.toml $$b --corner tt,ss_cold,ff_hot -j 2 \
	  --out build/datasheet/$$b | tee build/datasheet/$$b.log; done
	@echo "== swing at 1.62 V"; signoff sim sweeps/datasheet.toml swing --corner tt,ff_hot \
	  --at vdd=1.62 -j 2 --out build/datasheet/swing_1v62 | tee build/datasheet/swing_1v62.log
	@set -e; for b in psrr ripple; do for c in tt ss_cold ff_hot; do echo "== $$b at $$c"; \
	  signoff sim sweeps/datasheet.toml $$b --corner $$c -j 2 \
	  --out build/datasheet/$${b}_$$c | tee build/datasheet/$${b}_$$c.log; done; done

clean:
	rm -rf build
