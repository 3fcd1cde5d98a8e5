# tekmatchcell: build every view of every cell, and test.
#   make        the GDS, SPICE and LEF views of every cell (build/gds, build/spice, build/lef)
#   make check-layout  the layout rule check of every GDS view against its SPICE view
#   make crossings-primitives  each primitive bench at the supply crossings (not in CI)
#   make crossings-detector    the detector's sweep at the supply crossings (not in CI)
#   make reference-detector    the detector's reference sweep, which the cut_* rows read (not in CI)
#   make redesign-detector     the low-Vq redesign on the schematic: every bench at nine
#               conditions, its window trials, offset split and crossings (not in CI)
#   make test   the views, pytest, the layout rule check, then `signoff run` on every
#               configuration, whole; prints signoff/pending. Only a last line
#               SIGNOFF PASS is signed off.

VENV        := .venv
PY          := $(VENV)/bin/python
CONFIGS     := $(wildcard signoff/*.toml)
RUN_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all views gds spice lef test pytest check-layout signoff pending crossings-primitives crossings-detector reference-detector views-redesign redesign-detector redesign-nominal redesign-window redesign-trials redesign-split redesign-crossings avt clean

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

# The low-Vq redesign on the schematic (doc/power_detector.rst, "Redesign for the offset").
# Each run writes build/redesign-runs/NAME/spec/values.csv and a log beside it. JOBS cores.
JOBS          ?= 8
REDESIGN      := signoff/redesign/detector.toml
REDESIGN_RUNS := build/redesign-runs
WINDOW        := tt:125 ss:125 ff:-40 ff:27 ff:125
CROSSINGS_RD  := $(CROSSINGS) slow_cold_high:-40 fast_hot_high:125

views-redesign: $(VENV)/.installed
	$(PY) blocks/build_views.py redesign build/redesign

redesign-detector: redesign-nominal redesign-window redesign-trials redesign-split redesign-crossings

# Every bench at the nine conditions; the offset at its six with 40 samples each
redesign-nominal: views-redesign
	@mkdir -p $(REDESIGN_RUNS); for bench in sweep loaded offset startup step servo; do \
	  echo "== $$bench"; \
	  signoff sim $(REDESIGN) $$bench --schematic -j $(JOBS) --out $(REDESIGN_RUNS)/$$bench \
	    > $(REDESIGN_RUNS)-$$bench.log 2>&1 || { tail -20 $(REDESIGN_RUNS)-$$bench.log; exit 1; }; \
	  grep -E "^row" $(REDESIGN_RUNS)-$$bench.log; \
	done

# The drain target moved by 10 and 20 mV each way at the hot and cold corners, and by the
# bias path's 3 sigma each way at ss and ff, 125 C
redesign-window: views-redesign
	@mkdir -p $(REDESIGN_RUNS)/window; for variant in drain_m20 drain_m10 drain_p10 drain_p20 bias_low bias_high; do \
	  for condition in $(WINDOW); do \
	    corner=$${condition%%:*}; temp=$${condition##*:}; \
	    case $$variant:$$condition in bias_*:tt:125|bias_*:ff:-40|bias_*:ff:27) continue;; esac; \
	    echo "$$variant $$corner $$temp"; \
	  done; \
	done | xargs -P $(JOBS) -L 1 sh -c 'signoff sim $(REDESIGN) sweep --schematic -D variant=$$0 \
	  --corner $$1 --at temp=$$2 -j 1 --out $(REDESIGN_RUNS)/window/$$0_$$1_$$2 \
	  > $(REDESIGN_RUNS)/window-$$0_$$1_$$2.log 2>&1; grep -E "^sweep" $(REDESIGN_RUNS)/window-$$0_$$1_$$2.log \
	  | sed "s/^/$$0 /" | cut -c1-400'

# Trials of more offset margin on the first sizing: the sweep at nine conditions and the
# offset at six
TRIALS := first_sizing mirrors_x2 rectifier_x1p5

redesign-trials: views-redesign
	@mkdir -p $(REDESIGN_RUNS)/trials; for trial in $(TRIALS); do \
	  for bench in sweep offset; do \
	    echo "== $$bench, $$trial"; \
	    signoff sim signoff/redesign/trials.toml $$bench --schematic -D variant=$$trial -j $(JOBS) \
	      --out $(REDESIGN_RUNS)/trials/$${trial}_$$bench > $(REDESIGN_RUNS)/trials-$${trial}_$$bench.log 2>&1; \
	    grep -E "^row (log_error|dynamic_range|mdp|power|offset)," $(REDESIGN_RUNS)/trials-$${trial}_$$bench.log; \
	  done; \
	done

# The offset with one matched group's mismatch alone, at the six offset conditions, for
# the redesign and the drawn detector; and the drawn detector's schematic offset and sweep
redesign-split: views-redesign
	@mkdir -p $(REDESIGN_RUNS)/split; for variant in only_rectifier only_mirrors only_load; do \
	  for config in $(REDESIGN):$$variant signoff/redesign/drawn.toml:drawn_$$variant; do \
	    file=$${config%%:*}; name=$${config##*:}; echo "== offset, $$name"; \
	    signoff sim $$file offset --schematic -D variant=$$name -j $(JOBS) \
	      --out $(REDESIGN_RUNS)/split/$$name > $(REDESIGN_RUNS)/split-$$name.log 2>&1; \
	    grep -E "^row offset," $(REDESIGN_RUNS)/split-$$name.log; \
	  done; \
	done
	@for bench in offset sweep; do \
	  echo "== the drawn detector's $$bench on the schematic"; \
	  signoff sim signoff/detector.toml $$bench --schematic -j $(JOBS) \
	    --out $(REDESIGN_RUNS)/split/drawn_$$bench > $(REDESIGN_RUNS)/split-drawn_$$bench.log 2>&1; \
	  grep -E "^row (offset|log_error)," $(REDESIGN_RUNS)/split-drawn_$$bench.log; \
	done

# Sweep, start-up and 40 offset samples at the four crossings and at 1.98 V
redesign-crossings: views-redesign
	@mkdir -p $(REDESIGN_RUNS)/crossings; for crossing in $(CROSSINGS_RD); do \
	  corner=$${crossing%%:*}; temp=$${crossing##*:}; \
	  echo "== $$corner, $$temp C"; \
	  signoff sim signoff/redesign/crossings.toml sweep startup offset --schematic --corner $$corner \
	    --at temp=$$temp -j $(JOBS) --out $(REDESIGN_RUNS)/crossings/$$corner \
	    > $(REDESIGN_RUNS)/crossings-$$corner.log 2>&1; \
	  grep -E "^(sweep|startup|offset)" $(REDESIGN_RUNS)/crossings-$$corner.log | cut -c1-400; \
	done

# The mismatch constants that the mirror sizing uses (48 fixed-seed samples; about a minute).
avt:
	blocks/primitives/avt/run.sh build/avt

clean:
	rm -rf build
