# Anicor: chopper-stabilised instrumentation amplifier, SKY130.
#   make sim      the main job: the gain bench at typical, printing the chopped gain
#   make test     the project's own tests, then signoff run --release on each configuration
#   make gmid     gm/ID tables of the kit's devices at the three corners (build/gmid)
#   make layout   the drawn core, build/gds/anicor_core.gds (layout/anicor_core.py)
#   make plot     its picture for the README, docs/anicor_core.png
#   make sweeps   the runs outside CI (the crossings), whose results are in docs/sweeps.md
#   make datasheet  the runs behind the datasheet's curves, then its plots (docs/plots)
#   make records  the attenuation model's long records (runs in build/records), docs/records.md
#   make datasheet-runs  the datasheet's benches outside CI (sweeps/datasheet.toml), build/datasheet
PYTHON ?= python3
# cores for the runs outside CI (make records, datasheet-runs)
JOBS ?= 8
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all sim test pytest signoff gmid sweeps deps clean layout plot datasheet records datasheet-runs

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
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c --release"; signoff run $$c --release; done
	@echo "== signoff/pending: figures not yet met, and parts of the specification not built yet"
	@cat signoff/pending

test: pytest signoff

gmid:
	$(PYTHON) -m anicor.gmid --out build/gmid

# every bench once at each crossing; dc (five mismatch samples) one crossing at a time, as
# `signoff sim` without --corner draws a row's samples at the first crossing only; loop with
# diag=1, its diagnostic runs (each common-mode path's own margin), which CI leaves out
SWEEP_BENCHES := clkgen bias power latch trimstep loop startup noise gain cmgain level chopdc
SWEEP_CROSSINGS := ss_hot_hv ff_cold_lv ss_lowrc ff_highrc ff_hot_lv ss_cold_hv
sweeps: layout
	@mkdir -p build/sweeps
	@set -e; for b in $(SWEEP_BENCHES); do echo "== $$b"; \
	  case $$b in loop) at="--at diag=1";; *) at="";; esac; \
	  signoff sim sweeps/crossings.toml $$b $$at --out build/sweeps/$$b | tee build/sweeps/$$b.log; done
	@set -e; for c in $(SWEEP_CROSSINGS); do echo "== dc at $$c"; \
	  signoff sim sweeps/crossings.toml dc --corner $$c --out build/sweeps/dc_$$c \
	  | tee build/sweeps/dc_$$c.log; done

# the datasheet's curves: each run into build/datasheet/NAME, then the plots from their outputs.
# signoff sim exits 1 when a row misses, as the code sweep does on rows meant for code 32
# (gain_corners), so its exit is not taken; the plot script fails on any run whose figure
# or table is missing, which is how a crashed run shows.
DS := build/datasheet
DS_CODES := 0,4,8,12,16,20,24,28,32,36,40,44,48,52,56,60,63
datasheet: layout records
	@mkdir -p $(DS)
	-signoff sim signoff/anicor.toml gain --corner tt -j $(JOBS) --at code=$(DS_CODES) --out $(DS)/gain_codes
	-signoff sim signoff/anicor.toml trim --corner tt --samples 0 --out $(DS)/trim
	-signoff sim signoff/anicor.toml noise --corner tt,ss_cold,ff_hot --out $(DS)/noise
	-signoff sim sweeps/datasheet.toml wave --corner tt --out $(DS)/wave
	$(PYTHON) docs/plots/datasheet_plots.py --runs $(DS) --records build/records --out docs/plots

# the model bench at tt over -40/27/65/105 C x 1.62/1.8/1.98 V, at -5 and 85 C (the
# interpolation's check), at ss_cold and ff_hot, and at ss and ff at 27 C and 1.8 V (the
# trim's groups); the gain bench at -40 and 105 C at each supply; the trim gates' Ron/R;
# then the document (anicor/records.py says which run feeds which figure). Measured: 29 CPU
# minutes, 15.5 on 2 cores, half of it the gain bench's six runs.
records: layout
	@mkdir -p build/records
	signoff sim signoff/anicor.toml model --corner tt --at temp=-40,27,65,105 --at vdd=1.62,1.8,1.98 -j $(JOBS) --out build/records/model_temp
	signoff sim signoff/anicor.toml model --corner tt --at temp=-5,85 --at vdd=1.8 -j $(JOBS) --out build/records/model_checks
	signoff sim signoff/anicor.toml model --corner ss_cold,ff_hot -j $(JOBS) --out build/records/model_corners
	signoff sim signoff/anicor.toml model --corner ss_cold,ff_hot --at temp=27 --at vdd=1.8 -j $(JOBS) --out build/records/model_groups
	signoff sim signoff/anicor.toml gain --corner tt --at temp=-40,105 --at vdd=1.62,1.8,1.98 -j $(JOBS) --out build/records/gain_ends
	$(PYTHON) -m anicor.records ron --runs build/records
	$(PYTHON) -m anicor.records write --runs build/records --out docs/records.md
# the datasheet's benches at the three corners, swing also at 1.62 V; psrr (10 samples) and
# ripple (20) one corner at a time, as `signoff sim` draws a row's samples at one corner;
# trim_temp, the trimmed die's drift over temperature (review D5)
datasheet-runs: layout
	@mkdir -p build/datasheet
	@set -e; for b in zin settle swing; do echo "== $$b"; \
	  signoff sim sweeps/datasheet.toml $$b --corner tt,ss_cold,ff_hot -j $(JOBS) \
	  --out build/datasheet/$$b | tee build/datasheet/$$b.log; done
	@echo "== swing at 1.62 V"; signoff sim sweeps/datasheet.toml swing --corner tt,ff_hot \
	  --at vdd=1.62 -j $(JOBS) --out build/datasheet/swing_1v62 | tee build/datasheet/swing_1v62.log
	@set -e; for b in psrr ripple; do for c in tt ss_cold ff_hot; do echo "== $$b at $$c"; \
	  signoff sim sweeps/datasheet.toml $$b --corner $$c -j $(JOBS) \
	  --out build/datasheet/$${b}_$$c | tee build/datasheet/$${b}_$$c.log; done; done
	@echo "== trim_temp (each row at its corners: nominal dies at all three, five samples at tt)"
	signoff sim sweeps/datasheet.toml trim_temp -j $(JOBS) --out build/datasheet/trim_temp \
	  | tee build/datasheet/trim_temp.log

clean:
	rm -rf build
