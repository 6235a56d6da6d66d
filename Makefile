SIGNOFF ?= signoff
VENV := build/venv
PYTHON := python3
VG ?= 0.2

# The project's Python packages live in build/venv, which every recipe and every bench script finds
# first on PATH.
export PATH := $(abspath $(VENV))/bin:$(PATH)
CONFIG := signoff/truss.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: coldstart plots gds extract pictures test pytest signoff tools crossed sweep modelsweep

# COLD START AT TYPICAL
coldstart: tools extract
	@$(PYTHON) -c "import sys; v = sys.argv[1]; ok = v.replace('.', '', 1).isdigit() and 0.05 <= float(v) <= 0.5; sys.exit(0 if ok else 'VG must be a generator voltage in volts from 0.05 to 0.5, not ' + repr(v))" '$(VG)'
	$(SIGNOFF) sim $(CONFIG) coldstart --corner tt --at vdd=$(VG)

# DATASHEET PLOTS
# The cold start takes the waveform file that the last `make coldstart` left at the default VG, the
# curves take doc/sweep.csv (make sweep), and the start voltage takes the start-up model's doc/model.csv.
# The start voltage comes last, so that a missing model leaves the other plots drawn.
plots:
	$(PYTHON) doc/plots.py coldstart build/signoff/truss.sim.coldstart/spec/coldstart/tt_vdd_0.2/coldstart.dat doc/coldstart_tt.png
	$(PYTHON) doc/plots.py strobe doc/sweep.csv doc/strobe_vs_vin.png
	$(PYTHON) doc/plots.py booster doc/sweep.csv doc/booster_vs_vin.png
	$(PYTHON) doc/plots.py vmin doc/model.csv doc/vmin_corners.png

# DATASHEET SWEEP
# Cold start and booster over the generator voltage at the three corners, on the extracted core, outside
# CI. A run whose rows miss still leaves its figures, so its exit status is only recorded, and a run that
# printed no figure at any voltage is listed in build/sweep/sweep.log. Each run keeps its own folder, log
# and exit status under build/sweep, and doc/sweep.py collects doc/sweep.csv.
SWEEP_CORNERS := tt ss_cold ff_hot
SWEEP_VDD_coldstart := 0.15,0.2,0.25,0.3,0.4
SWEEP_VDD_booster := 0.1,0.15,0.2,0.3,0.4

sweep: tools extract
	@mkdir -p build/sweep
	@{ date -u +%Y-%m-%d; git rev-parse --short HEAD; \
	  git status --porcelain -- benches circuits layout signoff | grep -q . && echo changed || echo clean; \
	} > build/sweep/stamp
	@: > build/sweep/sweep.log
	@for bench in coldstart booster; do \
	  for corner in $(SWEEP_CORNERS); do \
	    run=$${bench}_$$corner; \
	    case $$bench in coldstart) volts=$(SWEEP_VDD_coldstart);; booster) volts=$(SWEEP_VDD_booster);; esac; \
	    echo "== $$bench at $$corner, vdd=$$volts" | tee -a build/sweep/sweep.log; \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --samples 0 --at vdd=$$volts -j 2 \
	      --out build/sweep/$$run > build/sweep/$$run.log 2>&1; \
	    status=$$?; echo $$status > build/sweep/$$run.status; \
	    if ! grep -Eq "^$$bench $$corner vdd=[0-9.]+: [a-z0-9_]+=" build/sweep/$$run.log; then \
	      echo "no figures from $$run (signoff sim exited $$status)" | tee -a build/sweep/sweep.log; \
	    elif [ $$status -ne 0 ]; then \
	      echo "$$run: signoff sim exited $$status (a row missed or gave no value)" | tee -a build/sweep/sweep.log; \
	    fi; \
	  done; \
	done
	$(PYTHON) doc/sweep.py build/sweep doc/sweep.csv coldstart=$(SWEEP_VDD_coldstart) booster=$(SWEEP_VDD_booster) \
	  --corners $(SWEEP_CORNERS)

# MODEL SWEEP
# The start-up model at the three corners, outside CI, for the datasheet's start voltage plot. A corner
# with no start up to the voltages tried still leaves its figures, so the exit status is not a failure.
modelsweep: tools extract
	@rm -rf build/modelsweep
	-$(SIGNOFF) sim $(CONFIG) model --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/modelsweep
	$(PYTHON) model/collect.py build/modelsweep doc/model.csv \
	  "on $$(date -u +%Y-%m-%d) from commit $$(git rev-parse --short HEAD), extracted ring, booster and pump"

# LAYOUT
# The drawn blocks' GDS, built from the script and never committed.
gds: tools
	$(PYTHON) layout/truss_layout.py build/gds

# Magic's netlists of the drawn blocks, with each MOSFET's parallel fingers joined for simulation.
DRAWN := truss_ro truss_booster truss_pump

extract: gds
	$(SIGNOFF) extract layout/extract.toml $(DRAWN)
	@for cell in $(DRAWN); do \
	  $(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

# Layout pictures for the datasheet, from the GDS that `make gds` wrote.
pictures: gds
	$(PYTHON) layout/render.py build/gds doc truss_pump truss_booster truss_ro

# CROSSED CORNERS
# Each block's shortest bench once at every crossing of sweeps/crossed.toml, outside CI. One bench a
# job, because runs of one bench share a folder; `make -j6 crossed` runs the benches side by side.
CROSSED := sf_cold sf_hot fs_cold fs_hot ss_cold_rclow ff_hot_rchigh
CROSSED_BENCHES := ring:0.15 disabled:0.4 booster:0.15 pump:0.15 detector:0.2 strobe:0.2
LOW_SUPPLY_BENCHES := ring booster pump

crossed: $(addprefix build/crossed/,$(addsuffix .log,$(foreach run,$(CROSSED_BENCHES),$(firstword $(subst :, ,$(run))))))
	@cat $^ > build/crossed/crossed.log
	@grep -h "^row .*, missed" $^ || echo "no row missed at the crossed corners"
	@! grep -h "^crossed run exited" $^

build/crossed/%.log: tools extract
	@mkdir -p build/crossed
	@volts=$(lastword $(subst :, ,$(filter $*:%,$(CROSSED_BENCHES)))); \
	corners="$(foreach corner,$(CROSSED),$(corner):$$volts)"; \
	case " $(LOW_SUPPLY_BENCHES) " in *" $* "*) corners="$$corners ff_hot:0.1";; esac; \
	: > $@; \
	for run in $$corners; do \
	  corner=$${run%%:*}; vdd=$${run##*:}; \
	  echo "== $* at $$corner, vdd=$$vdd" >> $@; \
	  $(SIGNOFF) sim sweeps/crossed.toml $* --corner $$corner --samples 0 --at vdd=$$vdd >> $@ 2>&1 \
	    || echo "crossed run exited non-zero (a row missed, or no figure): $* at $$corner, vdd=$$vdd" >> $@; \
	done

# TESTS
test: pytest signoff

pytest: tools
	$(PYTHON) -m pytest -q tests

signoff: tools extract
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

tools: $(VENV)/installed
	@for tool in $(SIGNOFF) ngspice magic netgen $(PYTHON); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done
	@$(PYTHON) -c "import numpy, scipy, pytest, klayout.db" || { echo "missing Python packages: pip install -r requirements.txt" >&2; exit 1; }
