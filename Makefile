PYTHON ?= python3
VENV := build/venv
KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
MODELS := $(KIT)/models
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup pytest signoff test tt thresholds crossings clean

all: test

# PYTHON
setup: $(VENV)/ready

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# CHECKS
pytest: setup
	python3 -m pytest -q tests

signoff: setup
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: pytest signoff
	@echo "== signoff/pending"
	@cat signoff/pending

# THE COLUMN AT THE TYPICAL CORNER
tt: setup
	signoff sim signoff/enkolo.toml column --corner tt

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
CROSSING_BENCHES := loop offset column gain

crossings: setup
	@mkdir -p build/crossings
	@missed=0; \
	for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES) startup; do \
	    case $$bench in startup) extra="--at tramp=1u";; *) extra="--samples 0";; esac; \
	    signoff sim crossings/enkolo.toml $$bench --corner $$corner $$extra \
	      > build/crossings/$$bench.$$corner.log 2>&1 || missed=1; \
	    grep -E "^row |^$$bench " build/crossings/$$bench.$$corner.log | cut -c1-240; \
	  done; \
	done; \
	test $$missed = 0

clean:
	rm -rf build spec
