# tekmatchcell: build every view of every cell, and test.
#   make        the GDS, SPICE and LEF views of every cell (build/gds, build/spice, build/lef)
#   make check-layout  the layout rule check of every GDS view against its SPICE view
#   make crossings-primitives  each primitive bench at the supply crossings (not in CI)
#   make crossings-detector    the detector's sweep at the supply crossings (not in CI)
#   make reference-detector    the detector's reference sweep, which the cut_* rows read (not in CI)
#   make test   the views, pytest, the layout rule check, then `signoff run` on every
#               configuration, whole; prints signoff/pending. Only a last line
#               SIGNOFF PASS is signed off.

VENV        := .venv
PY          := $(VENV)/bin/python
CONFIGS     := $(wildcard signoff/*.toml)
RUN_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all views gds spice lef test pytest check-layout signoff pending crossings-primitives crossings-detector reference-detector avt clean

all: views

# The three views come from one description each, in one pass.
views gds spice lef: $(VENV)/.installed
	$(PY) blocks/build_views.py build

# The project's Python environment: gdstk, numpy and pytest, and the package itself.
$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

pytest: $(VENV)/.installed
	$(PY) -m pytest -q

# The layout rule check (src/tekmatchcell/layoutcheck) of each build/gds/CELL.gds with its
# build/spice/CELL.spice: matched order, row-end dummies, closed tap rings, ring type and net. The GDS list is
# taken when the recipe runs, after `views`; with no GDS at all the check fails.
check-layout: views
	$(PY) -m tekmatchcell.layoutcheck $(foreach gds,$(wildcard build/gds/*.gds),$(gds) build/spice/$(basename $(notdir $(gds))).spice)

# Every configuration, whole; a FAIL or ERROR in any of them fails the target after all
# have run. SIGNOFF OPEN (all that failed is pending) exits 0.
signoff: views
	@status=0; for config in $(RUN_CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending: the open items"
	@grep -v '^#' signoff/pending | grep -v '^[[:space:]]*$$'

test: views pytest check-layout
	@$(MAKE) --no-print-directory signoff; status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

# Each primitive bench once at each supply crossing, on the extracted netlists; not in CI.
CROSSINGS          := slow_cold_low:-40 fast_hot_low:125 slow_mos_fast_rc:27 fast_mos_slow_rc:27
PRIMITIVE_BENCHES  := mirror diffpair resarray mimarray switchdev match

crossings-primitives: views
	@for crossing in $(CROSSINGS); do \
	  corner=$${crossing%%:*}; temp=$${crossing##*:}; \
	  for bench in $(PRIMITIVE_BENCHES); do \
	    echo "== $$bench at $$corner, $$temp C"; \
	    signoff sim signoff/crossings/primitives.toml $$bench --corner $$corner --at temp=$$temp \
	      --out build/crossings/primitives/$${corner}_$$bench || exit 1; \
	  done; \
	done

# The detector's sweep once at each supply crossing, on the extracted netlist, the four at once.
crossings-detector: views
	@status=0; for crossing in $(CROSSINGS); do \
	  corner=$${crossing%%:*}; temp=$${crossing##*:}; \
	  signoff sim signoff/crossings/detector.toml sweep --corner $$corner --at temp=$$temp \
	    --out build/crossings/detector/$$corner > build/crossings-detector-$$corner.log 2>&1 & \
	done; wait; \
	for crossing in $(CROSSINGS); do \
	  corner=$${crossing%%:*}; echo "== sweep at $$corner"; \
	  grep -E "^(row|sweep)" build/crossings-detector-$$corner.log || status=1; \
	done; exit $$status

# The detector's reference sweep (8 ps step, twice the point length) at tt, 27 C and
# ss, -40 C on the extracted netlist, about 20 minutes on two cores; not in CI. It writes
# benches/detector_reference.txt, which the own rows cut_* of signoff/detector.toml read.
reference-detector: views
	@rm -rf build/reference/detector
	@signoff sim signoff/reference/detector.toml sweep --corner tt --at temp=27 \
	  --out build/reference/detector/tt > build/reference-detector-tt.log 2>&1 & \
	signoff sim signoff/reference/detector.toml sweep --corner ss --at temp=-40 \
	  --out build/reference/detector/ss > build/reference-detector-ss.log 2>&1 & \
	wait
	$(PY) -m blocks.power_detector.reference build/reference/detector benches/detector_reference.txt

# The mismatch constants that the mirror sizing uses (48 fixed-seed samples; about a minute).
avt:
	blocks/primitives/avt/run.sh build/avt

clean:
	rm -rf build
