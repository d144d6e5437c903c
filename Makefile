# ------------------------------------------------------------------
# Makefile  simulation, tests and sign-off of TOLNAR
# ------------------------------------------------------------------
PYTHON  ?= python3
BUILD   := build
RUN     := $(BUILD)/run
MODELS  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test pytest signoff sim calibrate clean

# ------------------------------------------------------------------
# Whole amplifier at typical
# ------------------------------------------------------------------
all: $(BUILD)/tolnar_tt.s2p

$(BUILD)/tolnar_tt.s2p: spice/*.sp benches/sparam.sp benches/fixture.inc measure/*.py
	$(MAKE) sim BENCH=sparam
	$(PYTHON) -m measure.touchstone $(RUN)/sparam $@

# One bench at typical, by hand: make sim BENCH=tone [VDD=2.625]
VDD     ?= 2.5
VDD_D   ?= 1.2

# signoff supplies vdd and vdd_d to the decks, so a hand run gets a copy
# of the deck with them set and its includes made absolute.
sim:
	@test -n "$(BENCH)" || { echo "usage: make sim BENCH=name"; exit 2; }
	mkdir -p $(RUN)/$(BENCH)
	printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' \
	  'osdi $(MODELS)/osdi/psp103.osdi' 'osdi $(MODELS)/osdi/r3_cmc.osdi' 'osdi $(MODELS)/osdi/mosvar.osdi' \
	  'setcs sourcepath = ( $$sourcepath $(MODELS)/models )' 'option method=gear reltol=1e-4' > $(RUN)/$(BENCH)/.spiceinit
	sed -e '1a .param vdd=$(VDD) vdd_d=$(VDD_D)' -e 's#^\.include \([^/]\)#.include $(CURDIR)/benches/\1#' \
	  benches/$(BENCH).sp > $(RUN)/$(BENCH)/deck.sp
	cd $(RUN)/$(BENCH) && ngspice -b deck.sp > run.log 2>&1 \
	  || { tail -20 run.log; exit 1; }
	! grep -E '^(Error|ERROR)|error:|Timestep too small' $(RUN)/$(BENCH)/run.log
	@grep -E '^[a-z_0-9]+ += ' $(RUN)/$(BENCH)/run.log || true
	@if [ -f measure/$(BENCH).py ] && [ "$(MEASURE)" != no ]; then $(PYTHON) -m measure.$(BENCH) $(RUN)/$(BENCH); fi

# ------------------------------------------------------------------
# Detector calibration, once at typical
# ------------------------------------------------------------------
calibrate:
	$(MAKE) sim BENCH=detector MEASURE=no
	$(PYTHON) -m measure.calibrate $(RUN)/detector benches/detector_calibration.toml

# ------------------------------------------------------------------
# Tests, as CI runs them
# ------------------------------------------------------------------
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf $(BUILD)
