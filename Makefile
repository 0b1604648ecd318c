PYTHON ?= python3
VENV := build/venv
KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
MODELS := $(KIT)/models
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup layout picture pytest signoff test tt schematic thresholds crossings startup tracking estimate datasheet clean

all: test

# PYTHON
setup: $(VENV)/ready

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# LAYOUT
# each cell is drawn by its own script in its own folder; core reads ota, bank_bias and local_bias
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := ota bank_bias local_bias core tgate

layout: build/gds/core.gds

build/gds/core.gds: $(foreach cell,$(DRAWN),layout/$(cell).tcl) layout/extblock.py | setup
	@mkdir -p build/gds
	@for cell in $(DRAWN); do \
	  rm -rf build/layout/$$cell; mkdir -p build/layout/$$cell; \
	  ( cd build/layout/$$cell && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$$cell.tcl \
	    > magic.log 2>&1 < /dev/null ) || { tail -20 build/layout/$$cell/magic.log; exit 1; }; \
	  test -s build/layout/$$cell/$$cell.gds || { echo "no GDS for $$cell"; exit 1; }; \
	done
	@for cell in $(DRAWN); do cp build/layout/$$cell/$$cell.gds build/gds/$$cell.gds; done
	@for cell in bank_bias core; do python3 layout/extblock.py build/gds/$$cell.gds; done

# the committed picture of the layout
picture: layout
	python3 doc/render_layout.py

# CHECKS
pytest: setup
	python3 -m pytest -q tests

signoff: setup layout
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: pytest signoff
	@echo "== signoff/pending"
	@cat signoff/pending

# THE COLUMN AT THE TYPICAL CORNER
# each bench with a row once at tt, then one table of the rows from the logs in build/tt.
# Each run has its own --out folder there, so it never shares a folder with another
# target's run of the same bench. signoff sim also exits 1 when a row is missed, so the
# table is printed first and the failed runs are named after it.
TT_BENCHES := gain settling loop offset startup noise power column replica bias_loop model

tt: setup layout
	@rm -rf build/tt; mkdir -p build/tt
	@failed=""; logs=""; \
	for bench in $(TT_BENCHES); do \
	  case $$bench in startup) ramps="1u 1m";; *) ramps=none;; esac; \
	  for ramp in $$ramps; do \
	    case $$ramp in none) run=$$bench; extra="";; *) run=$$bench.$$ramp; extra="--at tramp=$$ramp";; esac; \
	    echo "== signoff sim $$run"; \
	    signoff sim signoff/enkolo.toml $$bench --corner tt --out build/tt/$$run $$extra \
	      > build/tt/$$run.log 2>&1 || failed="$$failed $$run"; \
	    logs="$$logs build/tt/$$run.log"; \
	  done; \
	done; \
	echo; python3 -m enkolo.summary $$logs; summarized=$$?; \
	test -z "$$failed" || echo "signoff sim exited non-zero for:$$failed (logs in build/tt)" >&2; \
	test $$summarized = 0 && test -z "$$failed"

# THE SCHEMATIC CORE
# each bench with a row, at the row's corners, on the schematic core
SCHEMATIC_RUNS := gain:tt,slow,fast settling:tt,slow,fast loop:tt,slow,fast offset:tt,slow \
  noise:tt,slow,fast power:tt column:tt,slow,fast replica:tt,slow,fast bias_loop:tt,slow,fast \
  startup:tt,slow,fast

schematic: setup
	@mkdir -p build/schematic
	@missed=0; \
	for run in $(SCHEMATIC_RUNS); do \
	  bench=$${run%%:*}; \
	  for corner in $$(echo $${run#*:} | tr , ' '); do \
	    case $$bench in startup) ramps="1u 1m";; *) ramps=none;; esac; \
	    for ramp in $$ramps; do \
	      case $$ramp in none) extra="";; *) extra="--at tramp=$$ramp";; esac; \
	      signoff sim signoff/enkolo.toml $$bench --corner $$corner --schematic $$extra \
	        > build/schematic/$$bench.$$corner.$$ramp.log 2>&1 || missed=1; \
	      grep -E "^row " build/schematic/$$bench.$$corner.$$ramp.log | cut -c1-160; \
	    done; \
	  done; \
	done; \
	test $$missed = 0

# THRESHOLD AGAINST LENGTH
# the slow corner is cold, the fast one hot, as in signoff/enkolo.limits.toml
thresholds:
	@mkdir -p build/thresholds
	@cp $(KIT)/.spiceinit build/thresholds/
	@for corner in "tt mos_tt 27" "slow mos_ss -40" "fast mos_ff 85"; do \
	  set -- $$corner; \
	  { echo "* threshold sweep, $$1"; \
	    echo ".lib $(MODELS)/cornerMOSlv.lib $$2"; \
	    echo ".temp $$3"; \
	    tail -n +2 benches/vth.spice; } > build/thresholds/$$1.spice; \
	  ( cd build/thresholds && PDK=ihp-sg13g2 ngspice -b $$1.spice > $$1.log 2>&1 ) || exit 1; \
	  echo "== $$1 ($$2, $$3 C)"; \
	  sed -n '/^length_um/,$$p' build/thresholds/$$1.log | grep -E '^(length_um|[0-9])' || exit 1; \
	done

# CROSSINGS
# each block's shortest bench once at the crossings of the ranges, outside CI
CROSSINGS := slow_hot fast_cold fast_hot_low slow_fast_passives fast_slow_passives
CROSSING_BENCHES := loop offset column gain replica

crossings: setup layout
	@mkdir -p build/crossings
	@missed=0; \
	for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES) startup; do \
	    case $$bench in startup) extra="--at tramp=1u,1m";; *) extra="--samples 0";; esac; \
	    signoff sim crossings/enkolo.toml $$bench --corner $$corner $$extra \
	      > build/crossings/$$bench.$$corner.log 2>&1 || missed=1; \
	    grep -E "^row |^$$bench " build/crossings/$$bench.$$corner.log | cut -c1-240; \
	  done; \
	done; \
	test $$missed = 0

# START-UP AT THE TOP OF THE SUPPLY RANGE
# the 1 ms ramp is read at 1.087 V against the settled bias, so each MOS corner is
# also run at 1.32 V, cold and hot; both ramps, extracted core, outside CI
STARTUP_CORNERS := tt slow fast typical_cold_high typical_hot_high slow_cold_high slow_hot_high fast_cold

startup: setup layout
	@mkdir -p build/startup
	@missed=0; \
	for corner in $(STARTUP_CORNERS); do \
	  signoff sim crossings/enkolo.toml startup --corner $$corner --at tramp=1u,1m \
	    --out build/startup/$$corner > build/startup/$$corner.log 2>&1 || missed=1; \
	  grep -E "^row |^startup " build/startup/$$corner.log | cut -c1-400; \
	done; \
	test $$missed = 0

# TRACKING
# the model bench at every corner and crossing, once as built and once with the
# Rz gates held at the tt level of vtrack, outside CI
TRACKING_CORNERS := tt slow fast $(CROSSINGS)

tracking: setup layout
	@mkdir -p build/tracking
	signoff sim crossings/enkolo.toml model --corner tt --out build/tracking/on.tt > build/tracking/on.tt.log 2>&1 || true
	@held=$$(grep -o "vtrack_090_v = [0-9.]*" build/tracking/on.tt/spec/model/tt/command.log | cut -d' ' -f3); \
	test -n "$$held" || { echo "no vtrack level from the tt run"; exit 1; }; \
	echo "vtrack held at $$held V"; \
	for corner in $(TRACKING_CORNERS); do \
	  test $$corner = tt || signoff sim crossings/enkolo.toml model --corner $$corner \
	    --out build/tracking/on.$$corner > build/tracking/on.$$corner.log 2>&1 & \
	  signoff sim crossings/enkolo.toml model --corner $$corner --at vtrack_forced=$$held \
	    --out build/tracking/off.$$corner > build/tracking/off.$$corner.log 2>&1 & \
	done; \
	wait
	python3 -m enkolo.tracking build/tracking > build/tracking/tracking.csv
	@cat build/tracking/tracking.csv

# THE 1024-COLUMN ESTIMATE
# each run gets its own --out folder under build/estimate, because signoff refuses a
# folder that another run of the same bench is using
estimate: setup layout
	@mkdir -p build/estimate
	@for run in offset model "noise --at temp=27,85"; do \
	  set -- $$run; \
	  echo "== signoff sim $$run --corner tt"; \
	  signoff sim signoff/enkolo.toml $$run --corner tt --out build/estimate/$$1 \
	    > build/estimate/$$1.log 2>&1 || { tail -20 build/estimate/$$1.log; exit 1; }; \
	done
	python3 -m enkolo.estimate

# THE DATASHEET'S CURVES
# one run per bench and corner under build/datasheet, one at a time. signoff sim
# also exits 1 when a row is missed, and the curves of such a run are still wanted,
# so the failed runs are named and the plot script checks every file it reads.
# build/tracking/tracking.csv comes from another target.
DATASHEET_BENCHES := loop noise startup model
DATASHEET_CORNERS := tt slow fast

datasheet: setup layout
	@mkdir -p build/datasheet
	@failed=""; \
	for bench in $(DATASHEET_BENCHES); do \
	  case $$bench in startup) extra="--at tramp=1u";; *) extra="";; esac; \
	  for corner in $(DATASHEET_CORNERS); do \
	    echo "== signoff sim $$bench --corner $$corner"; \
	    signoff sim signoff/enkolo.toml $$bench --corner $$corner --out build/datasheet/$$bench.$$corner $$extra \
	      > build/datasheet/$$bench.$$corner.log 2>&1 || failed="$$failed $$bench.$$corner"; \
	  done; \
	done; \
	test -z "$$failed" || echo "signoff sim exited non-zero for:$$failed (logs in build/datasheet)" >&2
	python3 doc/plot_datasheet.py --runs build/datasheet --tracking build/tracking/tracking.csv

clean:
	rm -rf build spec
