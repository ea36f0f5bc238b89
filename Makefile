VENV := build/venv
VVP := build/vvp
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
export PIP_CACHE_DIR := $(CURDIR)/build/pip-cache

.PHONY: all setup vvp test channel code-sweep crossings signoff clean layout layout-plots

all: vvp

# PYTHON PACKAGES
setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# LOGIC FOR D_COSIM
COSIM_SOURCES := benches/cosim_top.sv rtl/harko_cal.sv benches/bit_source.sv

vvp: $(VVP)/harko_cal.vvp $(VVP)/cosim_1010.vvp $(VVP)/cosim_one.vvp

$(VVP)/harko_cal.vvp: rtl/harko_cal.sv
	@mkdir -p $(VVP)
	iverilog -g2012 -o $@ $<

# one build of the bench top for each data pattern
$(VVP)/cosim_1010.vvp: $(COSIM_SOURCES)
	@mkdir -p $(VVP)
	iverilog -g2012 -s cosim_top -P cosim_top.PATTERN=4\'b1010 -P cosim_top.LENGTH=4 -o $@ $(COSIM_SOURCES)

$(VVP)/cosim_one.vvp: $(COSIM_SOURCES)
	@mkdir -p $(VVP)
	iverilog -g2012 -s cosim_top -P cosim_top.PATTERN=4\'b1000 -P cosim_top.LENGTH=4 -o $@ $(COSIM_SOURCES)

# SYNTHESISED LOGIC FOR SPICE
LOGIC := build/logic
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

.PHONY: logic
all: logic
logic: $(LOGIC)/harko_cal.spice

$(LOGIC)/harko_cal.v $(LOGIC)/harko_cal.json &: rtl/harko_cal.sv flow/synth_logic.tcl
	@mkdir -p $(LOGIC)
	TMPDIR=/tmp LIBERTY=$(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib RTL=$< \
	  NETLIST=$(LOGIC)/harko_cal.v JSON=$(LOGIC)/harko_cal.json \
	  yosys -q -c flow/synth_logic.tcl -l $(LOGIC)/synth.log >/dev/null

$(LOGIC)/harko_cal.spice: $(LOGIC)/harko_cal.json flow/write_spice.py
	python3 flow/write_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

# TESTS
test: setup all
	$(PYTHON) -m pytest -q tests

# MAIN JOB
channel: setup all
	signoff sim signoff/harko.toml channel --corner tt
	$(PYTHON) -m harko.plot_channel build/signoff/harko.sim.channel/spec/channel/tt doc/channel_tt.png

# POWER AGAINST CODE, OUTSIDE CI
code-sweep: setup all
	signoff sim signoff/harko.toml code_sweep --corner tt,slow,fast -j 4 --out build/signoff/code_sweep \
	  --at code=1,2,3,4,5,6,7,8,9,10,11,12,13,14,15
	$(PYTHON) -m harko.plot_sweep build/signoff/code_sweep/spec/code_sweep doc/power_vs_code.png

# CROSSINGS, OUTSIDE CI
# each block's shortest bench once at the corners of signoff/crossings/harko.toml
CROSSINGS := slow_hot,fast_hot_low,fast_cold_high,slow_passives_bcs,fast_passives_wcs
CROSSING_BENCHES := carrier wakeup quiet vcasc detector comparator divider

crossings: setup all
	@mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim signoff/crossings/harko.toml $$bench --corner $(CROSSINGS) -j 5 \
	    --out build/crossings/$$bench > build/crossings_$$bench.log 2>&1; \
	  echo "$$bench: exit $$?"; tail -n 40 build/crossings_$$bench.log | grep -E '^row|^SIGNOFF|rror'; \
	done

# DRAWN CELLS
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

layout: build/layout/pa_driver.spice build/layout/pa_stage.spice

# a script that stops early leaves no GDS, so make fails
build/layout/pa_driver.gds: layout/pa_driver.tcl layout/resistor_layers.py
	@mkdir -p build/layout
	rm -f $@
	$(MAGIC) layout/pa_driver.tcl </dev/null
	test -s $@
	klayout -zz -r layout/resistor_layers.py -rd gds=$@

build/layout/pa_stage.gds: layout/pa_stage.tcl cells/pa_unit.spice cells/pa_stage.spice
	@mkdir -p build/layout
	rm -f $@
	$(MAGIC) layout/pa_stage.tcl </dev/null
	test -s $@

# capacitance extraction for simulation, parallel fingers merged
build/layout/%.spice: build/layout/%.gds layout/extract.tcl cells/%.spice
	rm -f $@
	CELL=$* $(MAGIC) layout/extract.tcl </dev/null
	test -s $@

layout-plots: layout
	klayout -zz -r layout/plot.py -rd gds=build/layout/pa_driver.gds -rd png=doc/layout_pa_driver.png
	klayout -zz -r layout/plot.py -rd gds=build/layout/pa_stage.gds -rd png=doc/layout_pa_stage.png

# SIGN-OFF
signoff: setup all
	signoff run signoff/harko.toml

clean:
	rm -rf build
