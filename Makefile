SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export TMPDIR := /tmp

CELLS := bootstrap mdac_array ota comparator flash_input dac_driver ladder clockgen
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CONVERSION := build/signoff/joivane.sim.conversion

.PHONY: all build netlists rtl check test spectrum clean
all: spectrum

build: netlists rtl

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch scripts/netlist.sh
	scripts/netlist.sh $< $@

# LOGIC
rtl: build/rtl/joivane_logic.vvp build/rtl/joivane_logic_cells.spice

build/rtl/joivane_logic.vvp: rtl/joivane_logic.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

build/rtl/joivane_logic.json: rtl/joivane_logic.sv
	@mkdir -p $(@D)
	yosys -q -l build/rtl/yosys.log -p "read_liberty -lib $(LIBERTY); read_slang $<; synth -top joivane_logic; dfflibmap -liberty $(LIBERTY); \
	  abc -liberty $(LIBERTY) -dont_use *lpflow*; opt_clean; check -assert; write_json $@"

build/rtl/joivane_logic_cells.spice: build/rtl/joivane_logic.json joivane/logic_netlist.py
	python3 -m joivane.logic_netlist $< $(KIT_CELLS) $@

# RUNS
spectrum: build
	signoff sim signoff/joivane.toml conversion --corner tt
	python3 -m joivane.plot spectrum $(CONVERSION) doc/spectrum_tt.png

check: build
	python3 -m pytest -q tests
	signoff run signoff/joivane.toml

test:
	bash .ci/run

clean:
	rm -rf build
