# burdenlog build and checks

PYTHON ?= python3
CONFIG := signoff/burdenlog.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SAR := build/sar/burdenlog_sar_cosim.so
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all sar layout extract setup test unit signoff convert fit crossings transfer supply_curve noise dnl kbudget flow clean

all: sar layout extract

sar: $(SAR)

# vlnggen names the library after its first .v argument, so the wrapper is copied under that suffix
$(SAR): rtl/burdenlog_sar.sv rtl/burdenlog_sar_cosim.sv
	@echo "building the SAR logic for d_cosim"
	rm -rf build/sar
	mkdir -p build/sar
	cp rtl/burdenlog_sar_cosim.sv build/sar/burdenlog_sar_cosim.v
	cp rtl/burdenlog_sar.sv build/sar/burdenlog_sar.sv
	cd build/sar && ngspice vlnggen -- -Wall burdenlog_sar_cosim.v burdenlog_sar.sv > vlnggen.log 2>&1 || { tail -30 vlnggen.log; exit 1; }
	test -f $@

# each script draws its block and writes build/layout/CELL.gds
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@echo "drawing $*"
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl > $*.log 2>&1 < /dev/null || { tail -30 $*.log; exit 1; }
	test -f $@

# the DDA pairs' extraction with its parallel fingers merged, which cut the fit bench from over 5 minutes to 157 s,
# and the log core's extraction without its 32 dummies, whose terminals all sit on VSS
extract: build/extracted/dda_pairs_merged.spice build/extracted/logcore_merged.spice

build/extracted/logcore_merged.spice: build/layout/logcore.gds spice/logcore.spice tools/merge_fingers.py
	signoff extract signoff/logcore.toml logcore
	$(PYTHON) -m tools.merge_fingers build/extracted/logcore.spice $@

build/extracted/dda_pairs_merged.spice: build/layout/dda_pairs.gds spice/dda_pairs.spice tools/merge_fingers.py
	signoff extract signoff/dda_pairs.toml dda_pairs
	$(PYTHON) -m tools.merge_fingers build/extracted/dda_pairs.spice $@

setup:
	@$(PYTHON) -m pytest --version > /dev/null 2>&1 || $(PYTHON) -m pip install --quiet --no-cache-dir --root-user-action=ignore pytest
	@$(PYTHON) -c "import numpy" > /dev/null 2>&1 || $(PYTHON) -m pip install --quiet --no-cache-dir --root-user-action=ignore numpy

unit: setup
	$(PYTHON) -m pytest -v -p no:cacheprovider tests

# every configuration whole, failing if any run fails
signoff: all
	@status=0; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || status=1; done; exit $$status

test: all unit signoff

# whole circuit converting six currents at tt
convert: all
	signoff sim $(CONFIG) accuracy --corner tt

# regenerate the committed fit from the typical conversions
# The run misses fit_current whenever the committed fit is stale, which is when it must be rewritten, so the write
# step judges the run instead. It refuses a run folder without both points, and the folder starts empty.
fit: all
	rm -rf build/signoff/fit
	-signoff sim $(CONFIG) fit_check --corner tt --out build/signoff/fit
	$(PYTHON) -m tools.fit write build/signoff/fit/spec/fit_check/tt

# each block's shortest bench at the crossings of the ranges, and recovery from IIN = 0, outside CI
CROSSINGS := signoff/crossings/crossings.toml
CROSSING_BENCHES := dda_loop dda_sweep refbuf_loop ptat_start cdac_settle comparator_offset bandwidth accuracy_low
CROSSING_CORNERS := ss ff_low_supply ff_passives_high ss_passives_low

crossings: all
	@status=0; for corner in $(CROSSING_CORNERS); do \
		signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $$corner --samples 0 -j 2 \
			--out build/signoff/crossings_$$corner || status=1; \
	done; \
	signoff sim $(CROSSINGS) recovery --corner tt --at temp=0,70 --out build/signoff/crossings_recovery || status=1; \
	exit $$status

# the model's transfer over 86 dB at each corner, with the transistor points, outside CI
TRANSFER_CORNERS := tt ss ff

transfer: all
	@status=0; for corner in $(TRANSFER_CORNERS); do \
		signoff sim $(CONFIG) model accuracy accuracy_low --corner $$corner --samples 0 -j 3 \
			--out build/signoff/transfer_$$corner || status=1; \
	done; \
	$(PYTHON) -m tools.transfer build/signoff || status=1; \
	exit $$status

# the analog supply current at each corner and VDDA, outside CI
# The row holds at tt alone, so a miss at another corner is recorded and does not stop the plot.
supply_curve: all
	@status=0; signoff sim $(CONFIG) supply --corner tt,ss,ff --at vdd=1.62,1.8,1.98 -j 3 \
		--out build/signoff/supply_curve || status=1; \
	$(PYTHON) -m tools.supply_curve build/signoff/supply_curve || status=1; \
	exit $$status

# noise estimate of the amplifier path from .noise at each corner, outside CI
noise: all
	signoff sim $(CONFIG) noise --corner tt,ss,ff -j 3 --out build/signoff/noise

# SAR logic through synthesis and the OpenROAD flow, printing its route and timing figures
flow:
	bash flow/run.sh

# DAC DNL and INL from a 30-sample cdac mismatch run through the model, outside CI
dnl: JOBS ?= 4
dnl: all
	signoff sim signoff/records/records.toml dac_weights --corner tt --samples 30 -j $(JOBS) --out build/signoff/dnl
	$(PYTHON) -m tools.dnl build/signoff/dnl --samples 30 --nominal tests/cases/model_params_nominal.txt -j $(JOBS)

# each matched group's share of K's sigma at 0, 27 and 70 C beside the 30-sample spread of VREF, outside CI
KBUDGET_OUT ?= build/signoff/kbudget

kbudget: all
	signoff sim signoff/records/records.toml kbudget --corner tt --at temp=0,27,70 -j 2 --out $(KBUDGET_OUT)/budget
	signoff sim signoff/records/records.toml transfer_op --corner tt --samples 30 -j 2 --out $(KBUDGET_OUT)/spread
	$(PYTHON) -m tools.kbudget record $(KBUDGET_OUT)/budget $(KBUDGET_OUT)/spread

clean:
	rm -rf build
