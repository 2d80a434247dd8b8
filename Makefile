# ------------------------------------------------------------------------------
# Makefile  build, run and test varsar10
# ------------------------------------------------------------------------------
SHELL  := /bin/bash
VENV   := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all venv tables cdac gds layout-plots converter crossings levels-mismatch timing-plot datasheet test pytest
.PHONY: signoff clean

all: venv tables cdac gds cosim model

include mk/logic.mk
include mk/model.mk
include mk/flow.mk

# ---- python environment --------------------------------------------------
venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# ---- generated sources ---------------------------------------------------
tables: venv
	$(PYTHON) scripts/sizing_tables.py

cdac: venv
	$(PYTHON) scripts/gen_cdac.py

# ---- layout --------------------------------------------------------------
gds: venv
	$(PYTHON) scripts/draw_cdac.py
	$(PYTHON) scripts/draw_sampler.py
	$(PYTHON) scripts/draw_comparator.py

# ---- layout pictures of the datasheet -----------------------------------------
layout-plots: gds
	$(PYTHON) scripts/plot_cdac.py build/gds/sar_cdac.gds doc/cdac_layout.png
	$(PYTHON) scripts/plot_layout.py build/gds/sar_sampler.gds doc/sampler_layout.png --width 360
	$(PYTHON) scripts/plot_layout.py build/gds/sar_comparator.gds doc/comparator_layout.png --width 640

# ---- whole converter at typical ------------------------------------------
converter: all
	signoff sim signoff/varsar10.toml sine --corner tt
	@grep -h '^codes:' build/signoff/varsar10.sim.sine/spec/sine/tt/post.log

# ---- block benches at the crossings, outside CI --------------------------
# The crossings configuration must simulate the same cells, views and options
# as the sign-off, so its [library], [[cell]] and [spice] are compared first.
CROSSINGS := crossings/varsar10_crossings.toml

crossings: all
	$(PYTHON) -c 'import sys, tomllib; \
	  main, crossing = (tomllib.load(open(path, "rb")) for path in sys.argv[1:]); \
	  differ = [key for key in ("library", "cell", "spice") if main.get(key) != crossing.get(key)]; \
	  sys.exit(f"[{differ[0]}] of $(CROSSINGS) differs from signoff/varsar10.toml" if differ else 0)' \
	  signoff/varsar10.toml $(CROSSINGS)
	signoff run -j 2 $(CROSSINGS)

# ---- sweeps too long for CI ---------------------------------------------------
levels-mismatch: all
	signoff run -j 3 --out build/signoff/levels_mismatch sweeps/levels_mismatch.toml; \
	  status=$$?; \
	  $(PYTHON) scripts/levels_spread.py build/signoff/levels_mismatch/spec/levels --samples 10 \
	  && exit $$status

# ---- frame timing diagram, outside CI ------------------------------------
TIMING     := sweeps/frame_timing.toml
TIMING_RUN := build/signoff/frame_timing/spec/timing/tt

timing-plot: all
	$(PYTHON) -c 'import sys, tomllib; \
	  main, timing = (tomllib.load(open(path, "rb")) for path in sys.argv[1:]); \
	  differ = [key for key in ("library", "cell", "spice") if main.get(key) != timing.get(key)]; \
	  sys.exit(f"[{differ[0]}] of $(TIMING) differs from signoff/varsar10.toml" if differ else 0)' \
	  signoff/varsar10.toml $(TIMING)
	signoff sim $(TIMING) timing --corner tt --out build/signoff/frame_timing
	$(PYTHON) scripts/plot_timing.py $(TIMING_RUN)/timing.txt doc/frame_timing.png \
	  --codes $(TIMING_RUN)/codes.vcd \
	  --title "make timing-plot at commit $$(git rev-parse --short HEAD), tt"

# ---- datasheet tables from a finished run --------------------------------
# RUN names the run in the tables, for example RUN="bash .ci/run at commit 87b3730".
RUN_FOLDER            ?= build/signoff/varsar10
CDAC_RUN_FOLDER       ?= build/signoff/cdac
COMPARATOR_RUN_FOLDER ?= build/signoff/comparator
SAMPLER_RUN_FOLDER    ?= build/signoff/sampler

datasheet: venv
	@test -n "$(RUN)" || { echo 'datasheet: give the run, as in RUN="bash .ci/run at commit 87b3730"'; false; }
	$(PYTHON) scripts/datasheet.py --run "$(RUN)" --folder $(RUN_FOLDER) --cdac-folder $(CDAC_RUN_FOLDER) \
	  --comparator-folder $(COMPARATOR_RUN_FOLDER) --sampler-folder $(SAMPLER_RUN_FOLDER)

# ---- tests and sign-off --------------------------------------------------
pytest: all
	$(PYTHON) -m pytest -q tests

# The configurations run at once, because the sine bench alone sets the
# length of the varsar10 run and leaves cores free for the others. The other
# configurations run at a lower priority, so that they take those free cores
# and not the sine bench's.
LEAD_CONFIG := signoff/varsar10.toml

signoff: all
	@mkdir -p build/logs; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  priority=""; [ "$$config" = "$(LEAD_CONFIG)" ] || priority="nice -n 10"; \
	  $$priority signoff run $$config > build/logs/signoff-$$name.log 2>&1 & \
	  echo $$! > build/logs/signoff-$$name.pid; \
	done; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  wait $$(cat build/logs/signoff-$$name.pid) || status=1; \
	  echo "== signoff run $$config"; \
	  cat build/logs/signoff-$$name.log; \
	done; \
	echo "== signoff/pending: open items and parts not built yet"; \
	cat signoff/pending || status=1; exit $$status

# The tests run while the sign-off does, for the same reason.
test: all
	@mkdir -p build/logs; \
	$(MAKE) --no-print-directory signoff > build/logs/signoff.out 2>&1 & signoff=$$!; \
	$(PYTHON) -m pytest -q tests; status=$$?; \
	wait $$signoff || status=1; \
	cat build/logs/signoff.out; exit $$status

clean:
	rm -rf build
