# ------------------------------------------------------------------
# Makefile  simulation, tests and sign-off of TOLNAR
# ------------------------------------------------------------------
PYTHON  ?= python3
BUILD   := build
SIM     := $(BUILD)/sim
TYPICAL := --corner tt --samples 0
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test pytest density signoff calibrate crossings sequence clean gds layout-png rtl datasheet model detector-transfer

GDS    := $(BUILD)/gds/gain_cell.gds $(BUILD)/gds/nr_cell.gds
COSIM  := $(BUILD)/rtl/tolnar_seq_cosim.so
BUILT  := $(GDS) $(COSIM)

# ------------------------------------------------------------------
# Whole amplifier at typical
# ------------------------------------------------------------------
all: $(BUILT) $(BUILD)/tolnar_tt.s2p

# signoff sim exits 1 on a missed row as well as on a failed run, so these
# recipes read its log and stop only when the bench printed no figures.
$(BUILD)/tolnar_tt.s2p: $(BUILT) spice/*.sp benches/sparam.sp benches/fixture.inc measure/*.py
	@mkdir -p $(SIM)
	signoff sim signoff/tolnar.toml sparam $(TYPICAL) --out $(SIM)/sparam 2>&1 | tee $(SIM)/sparam.log
	grep -Eq '^sparam tt: [a-z_0-9]+=' $(SIM)/sparam.log
	$(PYTHON) -m measure.touchstone $(SIM)/sparam/spec/sparam/tt $@

# ------------------------------------------------------------------
# Detector calibration, once at typical
# ------------------------------------------------------------------
# Without a calibration the detector's post exits non-zero. That failure is
# let through, and calibrate reads the run's own tables.
calibrate: $(BUILT)
	@mkdir -p $(SIM)
	signoff sim signoff/tolnar.toml detector $(TYPICAL) --out $(SIM)/detector 2>&1 | tee $(SIM)/detector.log
	grep -Eq '^detector tt: ([a-z_0-9]+=|the post of bench detector exited)' $(SIM)/detector.log
	$(PYTHON) -m measure.calibrate $(SIM)/detector/spec/detector/tt benches/detector_calibration.toml

# ------------------------------------------------------------------
# Crossings, outside CI
# ------------------------------------------------------------------
crossings: $(BUILT)
	$(PYTHON) crossings/run.py

# ------------------------------------------------------------------
# Supply orders, outside CI
# ------------------------------------------------------------------
# CI holds the orders that the sequence rows list; this runs every order
# at every corner and writes doc/sequence.rst.
sequence: $(BUILT)
	$(PYTHON) sequence/run.py

# ------------------------------------------------------------------
# Model against the extracted core at every corner
# ------------------------------------------------------------------
MODEL_CORNERS := tt slow_hot slow_cold fast_cold

model: $(BUILT)
	@mkdir -p $(BUILD)/model
	for corner in $(MODEL_CORNERS); do \
		signoff sim signoff/tolnar.toml model --corner $$corner --samples 0 --out $(BUILD)/model/$$corner 2>&1 | tee $(BUILD)/model/$$corner.log; \
		grep -Eq "^model $$corner: s21_error_db=" $(BUILD)/model/$$corner.log || exit 1; \
	done
	$(PYTHON) -m model.plot $(BUILD)/model doc/img/model_s21.png

# ------------------------------------------------------------------
# Detector transfer, -36 to -15 dBm at typical
# ------------------------------------------------------------------
# The post's error figures assume -24 dBm, so its missed rows at the other
# levels are let through; the recipe stops only when a run printed nothing.
DET_LEVELS := 10m,14m,20m,28m,40m,56m,80m,113m

detector-transfer: $(BUILT)
	@mkdir -p $(BUILD)
	signoff sim signoff/tolnar.toml detector $(TYPICAL) --at det_vpk=$(DET_LEVELS) -j 4 \
		--out $(BUILD)/detector_transfer 2>&1 | tee $(BUILD)/detector_transfer.log
	test $$(grep -Ec '^detector tt det_vpk=[0-9.]+m?: shift_mv=' $(BUILD)/detector_transfer.log) = 8

# ------------------------------------------------------------------
# Datasheet from the last sign-off runs
# ------------------------------------------------------------------
# Reads the run folders that `make signoff` leaves and simulates nothing.
RUNS ?= $(BUILD)/signoff

datasheet:
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set"; exit 1; }
	$(PYTHON) -m doc.datasheet.plots --run $(RUNS)/tolnar --detector $(BUILD)/detector_transfer
	$(PYTHON) -m doc.datasheet.generate --runs $(RUNS) --detector $(BUILD)/detector_transfer

# ------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------
gds: $(GDS)

$(GDS) &: layout/core.py
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set"; exit 1; }
	$(PYTHON_EXE) layout/core.py

layout-png: $(GDS)
	$(PYTHON_EXE) layout/plot.py

# The kit's current densities are checked by the project's own script,
# because signoff does not check them.
density: $(GDS)
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set"; exit 1; }
	$(PYTHON_EXE) layout/density.py

# ------------------------------------------------------------------
# Sequencer for ngspice's d_cosim
# ------------------------------------------------------------------
# tolnar.sp loads this from $$ROOT in every bench of the whole IP.
# vlnggen names its library after the first *.v source, so with
# SystemVerilog sources it writes one called .so, which is renamed here.
VLNGGEN := $(BUILD)/rtl/vlnggen

rtl: $(COSIM)

$(COSIM): rtl/tolnar_seq_cosim.sv rtl/tolnar_seq.sv
	rm -rf $(VLNGGEN) && mkdir -p $(VLNGGEN)
	cd $(VLNGGEN) && ngspice vlnggen -- -sv --top-module tolnar_seq_cosim $(abspath $^) > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	@test -f $(VLNGGEN)/.so || { cat $(VLNGGEN)/vlnggen.log; echo "vlnggen wrote no library"; exit 1; }
	mv $(VLNGGEN)/.so $@

# ------------------------------------------------------------------
# Tests, as CI runs them
# ------------------------------------------------------------------
test: pytest density signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: $(BUILT)
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf $(BUILD)
