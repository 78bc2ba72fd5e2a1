# ==============================================================================
# Makefile  --  papwin build, benches and checks
# ==============================================================================

PYTHON   ?= python3
BUILD    := build
COSIM    := $(BUILD)/cosim
CONFIGS  := $(wildcard signoff/*.toml)
RTL      := rtl/papwin_ctrl.sv
LOGIC_RTL     := $(RTL) rtl/papwin_sinc2.sv rtl/papwin_logic.sv
LOGIC_BENCHES := papwin_ctrl_tb papwin_sinc2_tb
NGSPICE_VLNGGEN := ngspice -- vlnggen

.PHONY: all setup gmid cosim logic flow sim-typ corners layout layout-gds model transfer chip-temperature datasheet test check clean

all: setup gmid cosim

# ------------------------------------------------------------------------------
# Python packages
# ------------------------------------------------------------------------------
setup: $(BUILD)/setup.stamp

$(BUILD)/setup.stamp: requirements.txt
	@mkdir -p $(BUILD)
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# gm/ID tables
# ------------------------------------------------------------------------------
gmid: $(BUILD)/gmid/stamp

$(BUILD)/gmid/stamp: papwin/gmid.py papwin/spice.py
	$(PYTHON) -m papwin.gmid --out $(BUILD)/gmid
	touch $@

# ------------------------------------------------------------------------------
# Control logic for d_cosim
# ------------------------------------------------------------------------------
# vlnggen names its library after a .v source, so the .sv build is renamed.
cosim: $(COSIM)/papwin_ctrl_cosim.so

$(COSIM)/papwin_ctrl_cosim.so: rtl/papwin_ctrl_cosim.sv $(RTL)
	rm -rf $(COSIM) && mkdir -p $(COSIM)
	cd $(COSIM) && $(NGSPICE_VLNGGEN) --top-module papwin_ctrl_cosim $(abspath $^) > vlnggen.log 2>&1
	test -f $(COSIM)/.so || { tail -20 $(COSIM)/vlnggen.log; exit 1; }
	mv $(COSIM)/.so $@

# ------------------------------------------------------------------------------
# Logic benches in Icarus
# ------------------------------------------------------------------------------
# Each bench must print exactly one count of each kind, or make fails rather
# than add a zero. The logs stay in build/logic/.
logic: $(LOGIC_RTL) $(LOGIC_BENCHES:%=tests/logic/%.sv)
	@rm -rf $(BUILD)/logic && mkdir -p $(BUILD)/logic
	@for bench in $(LOGIC_BENCHES); do \
		log=$(BUILD)/logic/$$bench.log; \
		iverilog -g2012 -o $(BUILD)/logic/$$bench.vvp tests/logic/$$bench.sv $(LOGIC_RTL) > $$log 2>&1 \
			&& vvp -n $(BUILD)/logic/$$bench.vvp >> $$log 2>&1 \
			|| { tail -20 $$log >&2; echo "make logic: $$bench did not run" >&2; exit 1; }; \
	done
	@awk '/^failures = [0-9]+$$/        { failures += $$3; seen[FILENAME, "failures"]++ } \
	      /^unknown_outputs = [0-9]+$$/ { unknown += $$3;  seen[FILENAME, "unknown"]++ } \
	      END { \
	          for (i = 1; i < ARGC; i++) \
	              if (seen[ARGV[i], "failures"] != 1 || seen[ARGV[i], "unknown"] != 1) { \
	                  print "make logic: " ARGV[i] " holds no single count of each kind" > "/dev/stderr"; \
	                  bad = 1; \
	              } \
	          if (bad) exit 1; \
	          print "failures = " failures + 0; \
	          print "unknown_outputs = " unknown + 0; \
	      }' $(LOGIC_BENCHES:%=$(BUILD)/logic/%.log)

# ------------------------------------------------------------------------------
# OpenROAD flow of the logic
# ------------------------------------------------------------------------------
# Each call runs the whole flow afresh under build/flow/.
flow: $(LOGIC_RTL) flow/config.mk flow/constraint.sdc
	@mkdir -p $(BUILD)/flow
	SIGNOFF_DIR=$(abspath $(BUILD)/flow) $(PYTHON) -m papwin.flow

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
sim-typ: all layout-gds
	signoff sim signoff/papwin.toml convert --corner tt --samples 0

# ------------------------------------------------------------------------------
# Crossed corners and longer mismatch runs, outside CI
# ------------------------------------------------------------------------------
CROSSINGS        := ss_cold_fastrc,ff_hot_lowvdd,ff_cold_slowrc,sf_cold,sf_hot,fs_cold,fs_hot
CROSSING_BENCHES := startup vcmi bridge_phase comparator zin loop leak drift off
CORNERS_OUT      := $(BUILD)/corners

# Each run keeps its log, misses too, and make fails at the end if any run failed.
corners: all layout-gds
	@mkdir -p $(CORNERS_OUT)
	@status=0; \
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
		--out $(CORNERS_OUT)/crossings > $(CORNERS_OUT)/crossings.log 2>&1 || status=1; \
	signoff sim benches/crossings.toml convert --corner ss_cold_fastrc,ff_cold_slowrc --samples 0 \
		--out $(CORNERS_OUT)/crossings_convert > $(CORNERS_OUT)/crossings_convert.log 2>&1 || status=1; \
	signoff sim signoff/papwin.toml convert --corner ss_hot,ff_cold --samples 5 \
		--out $(CORNERS_OUT)/mismatch_convert > $(CORNERS_OUT)/mismatch_convert.log 2>&1 || status=1; \
	signoff sim signoff/papwin.toml zin loop --corner ss_cold,ff_hot,ff_cold --samples 30 \
		--out $(CORNERS_OUT)/mismatch_blocks > $(CORNERS_OUT)/mismatch_blocks.log 2>&1 || status=1; \
	cat $(CORNERS_OUT)/*.log; exit $$status

# ------------------------------------------------------------------------------
# Error-and-noise model
# ------------------------------------------------------------------------------
MODEL_OUT := $(BUILD)/model

model: all layout-gds
	signoff sim signoff/papwin.toml model --corner tt --samples 0 --out $(MODEL_OUT)
	$(PYTHON) -m papwin.model show $(MODEL_OUT)/spec/model/tt/model.json

# The fixed polynomial and the single-point trim, fitted on the batch of model
# runs that papwin/fit.py names and that the sign-off never judges, and
# committed. A batch run's status is not taken, because a run that meets an
# outdated transfer file still leaves its means; the fit then fails unless
# every run of the batch left them. Each model run starts two ngspice
# processes, so TRANSFER_JOBS is half the free cores.
TRANSFER_OUT  := $(BUILD)/transfer
TRANSFER_JOBS ?= 1

transfer: all layout-gds
	rm -rf $(TRANSFER_OUT)
	$(PYTHON) -m papwin.fit run $(TRANSFER_OUT) --jobs $(TRANSFER_JOBS)
	$(PYTHON) -m papwin.fit fit $(TRANSFER_OUT)

# The nominal die's block figures at the five chip temperatures, which the
# mismatch samples and batch runs of the model take their change with
# temperature from; generated and committed. The runs miss the row
# chip_temperature_file until the file matches them, so their status is
# ignored; collect fails when a run left no figures.
CHIP_OUT     := $(BUILD)/chip_temperature
comma        := ,
CHIP_CORNERS := tt,ss_cold,ff_hot
CHIP_JOBS    ?= 1

chip-temperature: all layout-gds
	-signoff sim signoff/papwin.toml model --corner $(CHIP_CORNERS) --samples 0 \
		-j $(CHIP_JOBS) --out $(CHIP_OUT)
	$(PYTHON) -m papwin.blocks collect $(foreach c,$(subst $(comma), ,$(CHIP_CORNERS)),$(CHIP_OUT)/spec/model/$(c)/chip_figures.json)

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------
# Reads the last signoff run of both configurations from build/signoff/.
datasheet: setup
	$(PYTHON) -m papwin.datasheet

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------
# The PCells run in $PYTHON_EXE, the Python that has the klayout module.
layout-gds: setup
	$(PYTHON) layout/integrator1.py

doc/integrator1_layout.png: layout-gds layout/integrator1_png.py
	$$PYTHON_EXE layout/integrator1_png.py $(BUILD)/layout/integrator1.gds $@

layout: layout-gds doc/integrator1_layout.png
	signoff run signoff/integrator1.toml
	signoff sim signoff/papwin.toml zin loop --corner tt --samples 0

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------
test: setup cosim
	$(PYTHON) -m pytest -q tests

check: all test layout-gds
	@for config in $(CONFIGS); do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD)
