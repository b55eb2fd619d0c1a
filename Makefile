# burdenlog build and checks

PYTHON ?= python3
CONFIG := signoff/burdenlog.toml
SAR := build/sar/burdenlog_sar_cosim.so
RUNS := build/signoff/burdenlog/spec

.PHONY: all sar test unit signoff convert fit crossings clean

all: sar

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

unit:
	$(PYTHON) -m pytest -v -p no:cacheprovider tests

signoff: all
	signoff run $(CONFIG)

test: all unit signoff

# whole circuit converting six currents at tt
convert: all
	signoff sim $(CONFIG) accuracy --corner tt

# regenerate the committed fit from the typical conversions
fit: all
	signoff sim $(CONFIG) fit_check --corner tt
	$(PYTHON) -m tools.fit write $(RUNS)/fit_check/tt

clean:
	rm -rf build
