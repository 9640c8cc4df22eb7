# pestle-sar build

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_TCL := set top_is_subckt 1; set undo_type memory

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
ENGINE_RTL := rtl/cal_engine.sv rtl/cal_engine_view.sv

.PHONY: all netlists cosim layout sim test blocks crossed convergence convergence-nominal convergence-tight clean

all: netlists cosim build/core/core.spice layout

netlists: $(NETLISTS)

# netlist each leaf; xschem can exit 0 without writing, so check the file
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl '$(XSCHEM_TCL)' -o build/xschem $< >build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; echo "no netlist for $*"; exit 1; }

cosim: build/cosim/cal_engine.vvp build/cosim/servo.so

build/cosim/cal_engine.vvp: $(ENGINE_RTL)
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ -s cal_engine_view $^

# Build the servo with Verilator, because one ngspice process can hold only one Icarus simulation.
# vlnggen names its output after a source ending in .v and exits 0 on failure, so the source is
# linked in under that name and the library is checked.
build/cosim/servo.so: benches/servo.sv
	rm -rf build/cosim/servo
	mkdir -p build/cosim/servo
	ln -s ../../../benches/servo.sv build/cosim/servo/servo.v
	cd build/cosim/servo && ngspice vlnggen servo.v >vlnggen.log 2>&1
	@test -s build/cosim/servo/servo.so || { cat build/cosim/servo/vlnggen.log; echo "no servo.so"; exit 1; }
	mv build/cosim/servo/servo.so $@

# schematic of the drawn core for LVS: its three leaves and the core level without wire estimates
build/core/core.spice: build/xschem/comparator.spice build/xschem/delay_line.spice build/xschem/tcomp.spice spice/core.spice
	@mkdir -p build/core
	cat build/xschem/comparator.spice build/xschem/delay_line.spice build/xschem/tcomp.spice >$@
	sed '/^cwire_/d; /^\* wire estimates/d' spice/core.spice >>$@

# draw the core with Magic; the script writes build/layout/core.gds
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/core.gds
build/layout/core.gds: layout/core.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl >magic.log 2>&1 </dev/null
	@test -s $@ || { tail -40 build/layout/magic.log; echo "no core.gds"; exit 1; }

# plot the drawn core for doc/core.md with the klayout module
doc/core_layout.png: build/layout/core.gds layout/plot.py
	$${PYTHON_EXE:-python3} layout/plot.py $< $@

sim: all
	signoff sim signoff/pestle_sar.toml conv --corner tt

# The core's configuration runs on two cores beside the converter's, and prints when both are done.
test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/core.toml -j 2 >build/core_signoff.log 2>&1 & core=$$!; \
	signoff run signoff/pestle_sar.toml; converter=$$?; \
	wait $$core; drawn=$$?; cat build/core_signoff.log; \
	test $$converter -eq 0 && test $$drawn -eq 0

# Longer runs outside CI, each recorded in doc/ with its figures

# block benches at the four locked corners
BLOCK_BENCHES := sampler cdac sampler_hd comparator delay_line core_trim sar_seq
blocks: all
	signoff sim signoff/pestle_sar.toml $(BLOCK_BENCHES) --corner tt,ss_hot,ss_cold,ff_cold --out build/blocks -j 8

# shortest bench of each block at the crossed corners
crossed: all
	signoff sim benches/crossed.toml sampler cdac comparator delay_line core_trim sar_seq --out build/crossed -j 8

# conv at tt with the benches' tolerances and with each of them four times tighter (make -j2)
convergence: convergence-nominal convergence-tight
convergence-nominal: all
	signoff sim signoff/pestle_sar.toml conv --corner tt --out build/convergence/nominal
convergence-tight: all
	signoff sim signoff/pestle_sar.toml conv --corner tt --at tighten=4 --out build/convergence/tight

clean:
	rm -rf build
