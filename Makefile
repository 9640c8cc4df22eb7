# pestle-sar build

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_TCL := set top_is_subckt 1; set undo_type memory

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
ENGINE_RTL := rtl/cal_engine.sv rtl/cal_engine_view.sv

.PHONY: all netlists cosim sim test clean

all: netlists cosim

netlists: $(NETLISTS)

# netlist each leaf; xschem can exit 0 without writing, so check the file
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl '$(XSCHEM_TCL)' -o build/xschem $< >build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; echo "no netlist for $*"; exit 1; }

cosim: build/cosim/cal_engine.vvp build/cosim/servo.vvp

build/cosim/cal_engine.vvp: $(ENGINE_RTL)
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ -s cal_engine_view $^

build/cosim/servo.vvp: benches/servo.sv
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ -s servo_view $^

sim: all
	signoff sim signoff/pestle_sar.toml conv --corner tt

test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/pestle_sar.toml

clean:
	rm -rf build
