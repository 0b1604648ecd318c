PYTHON ?= python3
VENV := build/venv
KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
MODELS := $(KIT)/models
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup pytest signoff test tt thresholds clean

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

clean:
	rm -rf build spec
