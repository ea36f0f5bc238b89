VENV := build/venv
VVP := build/vvp
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
export PIP_CACHE_DIR := $(CURDIR)/build/pip-cache

.PHONY: all setup vvp test channel code-sweep signoff clean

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

# SIGN-OFF
signoff: setup all
	signoff run signoff/harko.toml

clean:
	rm -rf build
