PYTHON ?= python3
VVP := build/vvp

.PHONY: all vvp test channel signoff clean

all: vvp

# LOGIC FOR D_COSIM
vvp: $(VVP)/harko_cal.vvp $(VVP)/bits_1010.vvp $(VVP)/bits_one.vvp $(VVP)/bits_zero.vvp

$(VVP)/harko_cal.vvp: rtl/harko_cal.sv
	@mkdir -p $(VVP)
	iverilog -g2012 -o $@ $<

$(VVP)/bits_1010.vvp: benches/bit_source.sv
	@mkdir -p $(VVP)
	iverilog -g2012 -P bit_source.PATTERN=4\'b1010 -P bit_source.LENGTH=4 -o $@ $<

# one '1' after the gap, then zeros
$(VVP)/bits_one.vvp: benches/bit_source.sv
	@mkdir -p $(VVP)
	iverilog -g2012 -P bit_source.PATTERN=4\'b1000 -P bit_source.LENGTH=4 -o $@ $<

$(VVP)/bits_zero.vvp: benches/bit_source.sv
	@mkdir -p $(VVP)
	iverilog -g2012 -P bit_source.PATTERN=4\'b0000 -P bit_source.LENGTH=4 -o $@ $<

# TESTS
test: all
	$(PYTHON) -m pytest -q tests

# MAIN JOB
channel: all
	signoff sim signoff/harko.toml channel --corner tt
	$(PYTHON) -m harko.plot_channel build/signoff/harko.sim.channel/spec/channel/tt doc/channel_tt.png

signoff: all
	signoff run signoff/harko.toml

clean:
	rm -rf build
