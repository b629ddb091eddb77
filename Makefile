# ----------------------------------------------------------------------
# Makefile    Chirlev tests, bench runs and sign-off
# ----------------------------------------------------------------------

CONFIG  := signoff/chirlev.toml
NAME    := chirlev
BENCHES := ac noise offset power stab dcoc beat op
BENCH   ?= ac
CORNER  ?= tt

# The build machine is shared, so signoff gets two cores unless told more.
JOBS    ?= 2

.PHONY: test typical bench signoff clean

# ----------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------
test:
	python3 -m pytest -q tests

# ----------------------------------------------------------------------
# Channel at typical
# ----------------------------------------------------------------------
# Every bench is run even when one fails, so the table shows all that
# could be measured. Old tables are removed first, because signoff
# leaves its folder alone when the configuration can't be read.
typical:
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
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) -j $(JOBS)

# ----------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------
signoff:
	signoff run $(CONFIG) -j $(JOBS)

clean:
	rm -rf build
