SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT FLOW_HOME
export TMPDIR := /tmp

CELLS := bootstrap mdac_array ota comparator flash_input dac_driver ladder clockgen clkdiv
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: all build netlists rtl layout plots flow check test spectrum crossed trtol integration stress residue_transfer block_power clean
all: spectrum

build: netlists rtl layout

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch scripts/netlist.sh
	scripts/netlist.sh $< $@

# LAYOUT
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/mdac_core.gds

build/layout/mdac_core.gds: layout/mdac_core.tcl
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null > mdac_core.log 2>&1
	@test -s $@

plots: doc/mdac_core_layout.png doc/model_dnl_inl.png

doc/mdac_core_layout.png: build/layout/mdac_core.gds scripts/plot_layout.py
	$(PYTHON_EXE) scripts/plot_layout.py $< $@ 900

# The model's DNL and INL at tt, from the parameters of the last model bench run
doc/model_dnl_inl.png: joivane/plot.py joivane/model.py build/signoff/joivane.sim.model
	python3 -m joivane.plot dnl_inl build/signoff/joivane.sim.model $@

# LOGIC
rtl: build/rtl/joivane_logic.vvp build/rtl/joivane_logic_cells.spice build/rtl/joivane2x_digital.vvp

build/rtl/joivane_logic.vvp: rtl/joivane_logic.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# Both instances' logic and the stream in one model, since d_cosim hosts one Icarus simulation per process
build/rtl/joivane2x_digital.vvp: rtl/joivane2x_digital.sv rtl/joivane_logic.sv rtl/joivane2x_logic.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/rtl/joivane_logic.json: rtl/joivane_logic.sv
	@mkdir -p $(@D)
	yosys -q -l build/rtl/yosys.log -p "read_liberty -lib $(LIBERTY); read_slang $<; synth -top joivane_logic; dfflibmap -liberty $(LIBERTY); \
	  abc -liberty $(LIBERTY) -dont_use *lpflow*; opt_clean; check -assert; write_json $@"

build/rtl/joivane_logic_cells.spice: build/rtl/joivane_logic.json joivane/logic_netlist.py
	python3 -m joivane.logic_netlist $< $(KIT_CELLS) $@

# The routed logic in build/flow, as the flow bench runs it
flow:
	bash flow/run.sh

# INTERLEAVING LOGIC
# The interleaving logic of joivane2x in Icarus, and routed in build/flow2x as the flow2x bench runs it
.PHONY: flow2x
rtl: build/rtl/joivane2x_logic.vvp

build/rtl/joivane2x_logic.vvp: rtl/joivane2x_logic.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

flow2x:
	bash flow/run.sh joivane2x_logic

# RUNS
# A 32-sample tone at tt, about half the CI record, so that a first build ends with a plot in a quarter of an hour
spectrum: build
	scripts/progress.sh sweeps/typical.toml tone_short tt
	python3 -m joivane.plot spectrum build/signoff/typical.sim.tone_short build/spectrum_tt.png

check: build
	python3 -m pytest -q tests
	signoff run signoff/mdac_core.toml; core=$$?; signoff run signoff/joivane.toml && exit $$core

test:
	bash .ci/run

# CROSSED CORNERS
# One ngspice process at a time, each bench at each corner, outside CI. Every run's output is kept in build/crossed.
CROSSED_BENCHES := bootstrap ota clockgen dac_driver comparator_speed comparator flash_load ladder loop settling clkdiv
CROSSED_CORNERS := ff_hot_low_vdd ss_cold_rc_low ff_cold_rc_high

crossed: build
	@mkdir -p build/crossed
	@status=0; for corner in $(CROSSED_CORNERS); do for bench in $(CROSSED_BENCHES); do \
	  signoff sim sweeps/crossed.toml $$bench --corner $$corner > build/crossed/$$bench.$$corner.txt 2>&1 || status=1; \
	  cat build/crossed/$$bench.$$corner.txt; done; done; exit $$status

# The codes of the first periods of the tone with trtol 1 and with xtrtol = 7, at tt
trtol: build
	scripts/progress.sh sweeps/typical.toml trtol tt

# The codes of the tone with gear and trapezoidal integration against a gear run at reltol = 1e-4, at tt, three runs at once
integration: build
	scripts/progress.sh sweeps/typical.toml integration tt

# DEVICE VOLTAGE SCAN
# Every device of the converter over 8 periods at ff_cold and ss_cold, against 2.18 V at any instant and 1.98 V held for 1 ns
stress: build
	@status=0; for corner in ff_cold ss_cold; do scripts/progress.sh sweeps/stress.toml scan $$corner || status=1; done; exit $$status

# DATASHEET RUNS
# Stage-1 residue over 64 held inputs across the range, one a period, at tt; the plot goes to doc/
residue_transfer: build
	scripts/progress.sh sweeps/typical.toml residue_transfer tt
	python3 -m joivane.plot transfer build/signoff/typical.sim.residue_transfer doc/residue_transfer_tt.png

# Power of each block from 16 periods of a tone on the analog core, at tt
block_power: build
	scripts/progress.sh sweeps/typical.toml block_power tt

clean:
	rm -rf build
