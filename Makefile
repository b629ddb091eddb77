# ----------------------------------------------------------------------
# Makefile    Chirlev tests, bench runs and sign-off
# ----------------------------------------------------------------------

CONFIG  := signoff/chirlev.toml
NAME    := chirlev
BENCHES := ac matching noise offset power stab dcoc beat op rails gain_change gain_change_mismatch gain_change_hold mode_change modes power_down lowpass_offset model logic flow
RECORDS := doc/records

# Crossings of process, passives and supply that the locked corners leave out
CROSSED := ss_low_rc_hot ss_low_rc_cold ff_high_rc_hot ff_high_rc_cold \
           ff_hot_low_supply ff_cold_low_supply ss_hot_high_supply ss_cold_high_supply
CROSSED_BENCHES := ac op noise dcoc rails beat power stab
LOCKED  := tt ss_hot ss_cold ff_cold ff_hot
BENCH   ?= ac
CORNER  ?= tt

# signoff gets every core unless JOBS asks for fewer.
JOBS    ?= $(shell nproc)

# The bench scripts call python3, so the environment goes first on PATH.
VENV     := build/venv
PACKAGES := numpy pytest matplotlib
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: test typical bench signoff layout picture cosim flow plots crossed ramp mismatch dcoc_low gain_change_low gain_change_mismatch_low bench_current fullscale beat_overload clean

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
# Layout of the drawn stages
# ----------------------------------------------------------------------
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
STAGES  := biquad pga
LAYOUTS := $(STAGES:%=build/layout/%.gds)
JOINED  := $(STAGES:%=build/layout/%.spice)
ANTENNA := $(STAGES:%=build/layout/%.antenna)
PIECES  := layout/stage.tcl layout/ota.tcl layout/geometry.tcl layout/resistors.tcl layout/capacitors.tcl

# antennacheck prints no ratio of a gate that passes, so a second run at
# this share of the kit's limits finds the worst gate.
ANTENNA_SCALE := 0.001

layout: $(JOINED) $(ANTENNA)

build/layout/biquad.gds: $(PIECES) cells/biquad.sp cells/biquad_network.sp cells/ota_core.sp
build/layout/pga.gds: $(PIECES) layout/pga_resistors.tcl layout/pga_capacitors.tcl \
                      cells/pga.sp cells/pga_network.sp cells/ota_core.sp

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/$*.tcl $*.gds < /dev/null > $*.log 2>&1 \
	  || { tail -n 20 $*.log; rm -f $*.gds; exit 1; }
	@grep '^$*:' build/layout/$*.log

# The netlist that every bench simulates, with the parallel fingers of
# signoff's extraction joined. The extraction runs with the stage's joined
# view left empty, because that view is what it writes.
build/layout/%.spice: build/layout/%.gds chirlev/fingers.py
	signoff extract -D extracted= --out build/layout/extract_$* --to build/layout/extracted \
	  signoff/$*.toml $* > build/layout/$*.extract.log 2>&1 || { tail -n 20 build/layout/$*.extract.log; exit 1; }
	python3 -m chirlev.fingers build/layout/extracted/$*.spice $@

# Magic's antenna check after extract all, which fails on any violation
build/layout/%.antenna: build/layout/%.gds layout/antenna.tcl chirlev/antenna.py
	@rm -rf build/layout/antenna_$* && mkdir -p build/layout/antenna_$*
	cd build/layout/antenna_$* && $(MAGIC) ../../../layout/antenna.tcl ../$*.gds $* $(ANTENNA_SCALE) \
	  < /dev/null > check.log 2> debug.log || { tail -n 5 check.log debug.log; exit 1; }
	python3 -m chirlev.antenna $* build/layout/antenna_$*/check.log build/layout/antenna_$*/debug.log \
	  $(ANTENNA_SCALE) > $@.tmp && mv $@.tmp $@
	@cat $@

# The pictures in the README are written by this target and committed.
picture: $(LAYOUTS)
	$(PYTHON_EXE) layout/picture.py build/layout/biquad.gds doc/biquad_layout.png
	$(PYTHON_EXE) layout/picture.py build/layout/pga.gds doc/pga_layout.png

# ----------------------------------------------------------------------
# chirlev_ctrl for d_cosim
# ----------------------------------------------------------------------
COSIM   := build/cosim/ctrl_cosim.vvp

cosim: $(COSIM)

$(COSIM): benches/ctrl_cosim.sv rtl/chirlev_ctrl.sv
	@mkdir -p build/cosim
	iverilog -g2012 -Wall -s ctrl_cosim -o $@ benches/ctrl_cosim.sv rtl/chirlev_ctrl.sv

# ----------------------------------------------------------------------
# Stock OpenROAD flow of the control block
# ----------------------------------------------------------------------
flow: $(VENV)/installed
	python3 -m chirlev.flow

# ----------------------------------------------------------------------
# Channel at typical
# ----------------------------------------------------------------------
# Every bench is run even when one fails, so the table shows all that
# could be measured. Old tables are removed first, because signoff
# leaves its folder alone when the configuration can't be read.
typical: $(VENV)/installed $(JOINED) $(COSIM)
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
bench: $(VENV)/installed $(JOINED) $(COSIM)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) -j $(JOBS)

# ----------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------
signoff: $(VENV)/installed $(JOINED) $(COSIM)
	signoff run $(CONFIG) -j $(JOBS)

# ----------------------------------------------------------------------
# Longer runs, recorded in doc/records
# ----------------------------------------------------------------------
# Each writes its tables whether or not every row is met, and then fails
# if one was not.
record_header = echo "<!-- Written by make $(1) on $$(date -u +%Y-%m-%d) from signoff sim on $(2). Do not edit. -->"
EXTRACTED     := both stages drawn and extracted, with the schematics of the bias, the vcm generator and the top wiring
comma := ,
space := $(empty) $(empty)

crossed: $(VENV)/installed $(JOINED)
	@mkdir -p $(RECORDS); status=0; \
	signoff sim sweeps/crossed.toml $(CROSSED_BENCHES) --corner $(subst $(space),$(comma),$(CROSSED)) \
	  --samples 0 -j $(JOBS) --out build/crossed || status=1; \
	{ $(call record_header,crossed,$(EXTRACTED)); echo; cat build/crossed/spec/table.md; } \
	  > $(RECORDS)/crossed_corners.md || status=1; \
	exit $$status

ramp: $(VENV)/installed $(JOINED)
	@mkdir -p $(RECORDS); status=0; \
	signoff sim sweeps/ramp.toml ramp --corner $(subst $(space),$(comma),$(LOCKED)) -j $(JOBS) \
	  --out build/ramp || status=1; \
	{ $(call record_header,ramp,$(EXTRACTED)); echo; cat build/ramp/spec/table.md; \
	  echo; echo '```'; for corner in $(LOCKED); do \
	    echo "$$corner $$(grep '^ramp:' build/ramp/spec/ramp/$$corner/post.log)"; done; echo '```'; } \
	  > $(RECORDS)/ramp.md || status=1; \
	exit $$status

mismatch: $(VENV)/installed $(JOINED)
	@mkdir -p $(RECORDS); status=0; \
	for samples in 0 2; do \
	  signoff sim sweeps/mismatch.toml mismatch --corner tt --samples $$samples --schematic -j $(JOBS) \
	    --out build/mismatch/$$samples || status=1; \
	done; \
	{ $(call record_header,mismatch,the schematic); echo; echo 'With no mismatch, at tt:'; echo; echo '```'; \
	  grep -E '^[a-z0-9_]+ = ' build/mismatch/0/spec/mismatch/tt/run.log; echo '```'; \
	  echo; echo 'In two fixed-seed mismatch samples, at tt:'; echo; echo '```'; \
	  cat build/mismatch/2/spec/values.csv; echo '```'; } \
	  > $(RECORDS)/mismatch.md || status=1; \
	exit $$status

dcoc_low: $(VENV)/installed $(JOINED)
	@mkdir -p $(RECORDS); status=0; \
	signoff sim sweeps/dcoc_low.toml dcoc_low --corner $(subst $(space),$(comma),$(LOCKED)) -j $(JOBS) \
	  --out build/dcoc_low || status=1; \
	{ $(call record_header,dcoc_low,$(EXTRACTED)); echo; cat build/dcoc_low/spec/table.md; } \
	  > $(RECORDS)/dcoc_low.md || status=1; \
	exit $$status

# tt and ss_hot, where the integrators swing furthest
beat_overload: $(VENV)/installed $(JOINED)
	@mkdir -p $(RECORDS); status=0; \
	signoff sim sweeps/beat_overload.toml beat_overload --corner tt,ss_hot -j $(JOBS) \
	  --out build/beat_overload || status=1; \
	{ $(call record_header,beat_overload,$(EXTRACTED)); echo; cat build/beat_overload/spec/table.md; \
	  echo; echo '```'; for run in build/beat_overload/spec/beat_overload/*; do \
	    echo "$$(basename $$run): $$(grep -h '^beat_' $$run/post.log | tr '\n' ' ')"; done; echo '```'; } \
	  > $(RECORDS)/beat_overload.md || status=1; \
	exit $$status

gain_change_low: $(VENV)/installed $(JOINED) $(COSIM)
	@mkdir -p $(RECORDS); status=0; \
	signoff sim sweeps/gain_change_low.toml gain_change_low --corner $(subst $(space),$(comma),$(LOCKED)) -j $(JOBS) \
	  --out build/gain_change_low || status=1; \
	{ $(call record_header,gain_change_low,$(EXTRACTED)); echo; cat build/gain_change_low/spec/table.md; \
	  for corner in $(LOCKED); do \
	    echo; echo "At $$corner:"; echo; echo '```'; \
	    grep -h '^change at' build/gain_change_low/spec/gain_change_low/$${corner}_range_0/post.log; \
	    echo '```'; done; } \
	  > $(RECORDS)/gain_change_low.md || status=1; \
	exit $$status

# 30 fixed-seed samples at tt, the jump and settling time of each change
gain_change_mismatch_low: $(VENV)/installed $(JOINED) $(COSIM)
	@mkdir -p $(RECORDS); status=0; \
	signoff sim sweeps/gain_change_mismatch_low.toml gain_change_mismatch_low --corner tt -j $(JOBS) \
	  --out build/gain_change_mismatch_low || status=1; \
	{ $(call record_header,gain_change_mismatch_low,$(EXTRACTED)); echo; cat build/gain_change_mismatch_low/spec/table.md; \
	  echo; echo 'Each change in each sample:'; echo; echo '```'; \
	  for run in build/gain_change_mismatch_low/spec/gain_change_mismatch_low/*; do \
	    echo "$$(basename $$run)"; grep -h '^change at' $$run/post.log; done; echo '```'; } \
	  > $(RECORDS)/gain_change_mismatch_low.md || status=1; \
	exit $$status

# ff_hot, where the noise stands closest to its limit
bench_current: $(VENV)/installed $(JOINED)
	@mkdir -p $(RECORDS); status=0; \
	signoff sim sweeps/bench_current.toml noise_current --corner ff_hot -j $(JOBS) \
	  --out build/bench_current || status=1; \
	{ $(call record_header,bench_current,$(EXTRACTED)); echo; cat build/bench_current/spec/table.md; \
	  echo; echo '```'; cat build/bench_current/spec/values.csv; echo '```'; } \
	  > $(RECORDS)/bench_current.md || status=1; \
	exit $$status

fullscale: $(VENV)/installed $(JOINED)
	@mkdir -p $(RECORDS); status=0; \
	signoff sim sweeps/fullscale.toml fullscale --corner tt -j $(JOBS) --out build/fullscale || status=1; \
	log=build/fullscale/spec/fullscale/tt/post.log; \
	{ $(call record_header,fullscale,$(EXTRACTED)); echo; \
	  echo 'Input-referred full scale at tt, the differential peak input at which a 200 kHz tone'; \
	  echo 'reaches 1% THD on the 12.5 kHz range:'; echo; \
	  echo '| Gain | Full scale (mV) |'; echo '|---|---|'; \
	  sed -n 's/^fullscale_g[0-6]: \([0-9]*\) dB, 1% THD at \([0-9.]*\) mV.*/| \1 dB | \2 |/p' $$log; \
	  echo; echo '```'; grep -v ' = ' $$log; echo '```'; } \
	  > $(RECORDS)/fullscale.md || status=1; \
	exit $$status

# ----------------------------------------------------------------------
# Typical curves of the datasheet
# ----------------------------------------------------------------------
# The pictures in doc/ are drawn by doc/plots.py from these runs and
# committed. They are drawn whether or not every row is met, and the
# target then fails if one was not.
plots: $(VENV)/installed $(JOINED)
	@rm -rf build/plots; status=0; \
	signoff sim sweeps/plots.toml ac noise_curve --corner $(subst $(space),$(comma),$(LOCKED)) --samples 0 \
	  -j $(JOBS) --out build/plots/corners || status=1; \
	signoff sim sweeps/plots.toml dcoc model --corner tt -j $(JOBS) --out build/plots/typical || status=1; \
	python3 doc/plots.py || status=1; \
	exit $$status

clean:
	rm -rf build
