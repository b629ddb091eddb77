# ----------------------------------------------------------------------
# Makefile    Chirlev tests, bench runs and sign-off
# ----------------------------------------------------------------------

CONFIG  := signoff/chirlev.toml
NAME    := chirlev
BENCHES := ac noise offset power stab dcoc beat op rails
RECORDS := doc/records

# Crossings of process, passives and supply that the locked corners leave out
CROSSED := ss_low_rc_hot ss_low_rc_cold ff_high_rc_hot ff_high_rc_cold \
           ff_hot_low_supply ff_cold_low_supply ss_hot_high_supply ss_cold_high_supply
CROSSED_BENCHES := ac op noise dcoc rails beat power stab
LOCKED  := tt ss_hot ss_cold ff_cold ff_hot
BENCH   ?= ac
CORNER  ?= tt

# The build machine is shared, so signoff gets two cores unless told more.
JOBS    ?= 2

# The bench scripts call python3, so the environment goes first on PATH.
VENV     := build/venv
PACKAGES := numpy pytest
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: test typical bench signoff crossed ramp mismatch clean

# ----------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------
# No pip cache is kept, because HOME may be empty.
$(VENV)/installed:
	python3 -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python3 -m pip install --no-cache-dir --disable-pip-version-check $(PACKAGES)
	touch $@

# ----------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------
test: $(VENV)/installed
	python3 -m pytest -q tests

# ----------------------------------------------------------------------
# Channel at typical
# ----------------------------------------------------------------------
# Every bench is run even when one fails, so the table shows all that
# could be measured. Old tables are removed first, because signoff
# leaves its folder alone when the configuration can't be read.
typical: $(VENV)/installed
	@status=0; \
	for bench in $(BENCHES); do \
	  rm -rf build/signoff/$(NAME).sim.$$bench/spec; \
	  signoff sim $(CONFIG) $$bench --corner tt -j $(JOBS) || status=1; \
	done; \
	\
	echo; \
	header=0; missing=""; \
	for bench in $(BENCHES); do \
	  table=build/signoff/$(NAME).sim.$$bench/spec/table.md; \
	  if [ ! -s $$table ]; then missing="$$missing $$bench"; continue; fi; \
	  if [ $$header = 0 ]; then head -n 2 $$table; header=1; fi; \
	  tail -n +3 $$table; \
	done; \
	\
	if [ -n "$$missing" ]; then echo; echo "No table from:$$missing"; status=1; fi; \
	if [ $$status != 0 ]; then echo "Not every bench ran and met its rows at tt."; fi; \
	exit $$status

# ----------------------------------------------------------------------
# One bench at one corner
# ----------------------------------------------------------------------
bench: $(VENV)/installed
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) -j $(JOBS)

# ----------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------
signoff: $(VENV)/installed
	signoff run $(CONFIG) -j $(JOBS)

# ----------------------------------------------------------------------
# Longer runs, recorded in doc/records
# ----------------------------------------------------------------------
# Each writes its tables whether or not every row is met, and then fails
# if one was not.
record_header = echo "<!-- Written by make $(1) on $$(date -u +%Y-%m-%d) from signoff sim. Do not edit. -->"
comma := ,
space := $(empty) $(empty)

crossed: $(VENV)/installed
	@mkdir -p $(RECORDS); status=0; \
	$(call record_header,crossed) > $(RECORDS)/crossed_corners.md; \
	for corner in $(CROSSED); do \
	  signoff sim sweeps/crossed.toml $(CROSSED_BENCHES) --corner $$corner --samples 0 -j $(JOBS) \
	    --out build/crossed/$$corner || status=1; \
	  { echo; echo "## $$corner"; echo; cat build/crossed/$$corner/spec/table.md || status=1; } \
	    >> $(RECORDS)/crossed_corners.md; \
	done; \
	exit $$status

ramp: $(VENV)/installed
	@mkdir -p $(RECORDS); status=0; \
	signoff sim sweeps/ramp.toml ramp --corner $(subst $(space),$(comma),$(LOCKED)) -j $(JOBS) \
	  --out build/ramp || status=1; \
	{ $(call record_header,ramp); echo; cat build/ramp/spec/table.md; \
	  echo; echo '```'; grep -h '^ramp:' build/ramp/spec/ramp/*/post.log; echo '```'; } \
	  > $(RECORDS)/ramp.md || status=1; \
	exit $$status

mismatch: $(VENV)/installed
	@mkdir -p $(RECORDS); status=0; \
	for samples in 0 2; do \
	  signoff sim sweeps/mismatch.toml mismatch --corner tt --samples $$samples -j $(JOBS) \
	    --out build/mismatch/$$samples || status=1; \
	done; \
	{ $(call record_header,mismatch); echo; echo '```'; \
	  cat build/mismatch/0/spec/values.csv; tail -n +2 build/mismatch/2/spec/values.csv; echo '```'; } \
	  > $(RECORDS)/mismatch.md || status=1; \
	exit $$status

clean:
	rm -rf build
