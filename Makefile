# Ditcap build, benches and tests

CORNER ?= tt
ROOT := $(CURDIR)

.PHONY: all cells cosim convert test signoff leakage cmp-delay seq-reset clean

all: cells cosim

cells:
	tools/netlist

cosim: build/cosim/seq_cosim.so

build/cosim/seq_cosim.so: rtl/seq.sv tb/seq_cosim.v
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen $(ROOT)/rtl/seq.sv $(ROOT)/tb/seq_cosim.v >vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	test -f $@ || { tail -20 build/cosim/vlnggen.log; exit 1; }

# the main job: one whole-circuit conversion at 6.0 pF
convert: all
	tools/sim -c $(CORNER) -o build/sim/convert_$(CORNER) benches/convert.spice

test: all
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/ditcap.toml

# sense-node leakage of the comparator input, hot and fast against typical
leakage: cells
	tools/sim -c ff -o build/sim/leak_ff benches/cmp_leak.spice
	tools/sim -c tt -o build/sim/leak_tt benches/cmp_leak.spice

# comparator delay against the initial overdrive
cmp-delay: cells
	for corner in tt ss ff; do tools/sim -c $$corner -o build/sim/cmp_delay_$$corner benches/cmp_delay.spice || exit 1; done

clean:
	rm -rf build

# Icarus reset test of the sequencer: prints unknown_outputs
seq-reset:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/seq_reset rtl/seq.sv tb/seq_reset.sv
	vvp -n build/logic/seq_reset | grep -v finish

# the datasheet's conversion plot (schematic, tt); the PNG is committed with this generator
doc/convert_tt.png: all benches/plot_convert.spice benches/harness.spice tools/plot_convert.py
	tools/sim -c tt -o build/sim/plot_convert benches/plot_convert.spice
	python3 tools/plot_convert.py build/sim/plot_convert/convert_waves.txt $@
