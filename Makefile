SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/truss.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VG ?= 0.2

.PHONY: coldstart plots test pytest signoff tools

# COLD START AT TYPICAL
coldstart: tools
	@$(PYTHON) -c "import sys; v = sys.argv[1]; ok = v.replace('.', '', 1).isdigit() and 0.05 <= float(v) <= 0.5; sys.exit(0 if ok else 'VG must be a generator voltage in volts from 0.05 to 0.5, not ' + repr(v))" '$(VG)'
	$(SIGNOFF) sim $(CONFIG) coldstart --corner tt --at vdd=$(VG)

# DATASHEET PLOT
# Takes the waveform file that the last `make coldstart` left at the default VG.
plots:
	$(PYTHON) doc/plots.py build/signoff/truss.sim.coldstart/spec/coldstart/tt_vdd_0.2/coldstart.dat doc/coldstart_tt.png

# TESTS
test: pytest signoff

pytest: tools
	$(PYTHON) -m pytest -q tests

signoff: tools
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

tools:
	@for tool in $(SIGNOFF) ngspice $(PYTHON); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done
	@$(PYTHON) -c "import numpy, scipy, pytest" || { echo "missing Python packages: pip install -r requirements.txt" >&2; exit 1; }
