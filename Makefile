# Ditcap build, benches and tests

CORNER ?= tt
ROOT := $(CURDIR)
SIM := signoff sim signoff/ditcap.toml

.PHONY: all cells cosim layout merged convert test trim signoff leakage cmp-delay convergence crossings seq-reset seq-tb model wake flow flow-figures seq-pd seq-current schematic-pngs trim-dice clean

all: cells cosim layout merged flow

cells:
	tools/netlist

cosim: build/cosim/seq_cosim.so

layout: build/layout/buf.gds build/layout/cmp.gds build/layout/sw.gds build/layout/sink.gds

# a block drawn in Magic: one script writes build/layout/BLOCK.gds
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
define draw
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) layout/$*.tcl </dev/null >build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	test -f $@ || { tail -20 build/layout/$*.log; exit 1; }
endef

# the comparator; its rppd load resistor is the kit's PCell, written by KLayout
build/layout/cmp.gds: build/layout/%.gds: layout/%.tcl layout/cmp_rppd.py
	mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/cmp_rppd.py
	$(draw)

# the reference buffer; its rppd and rhigh resistors and MIM capacitors are the kit's PCells
build/layout/buf.gds: build/layout/%.gds: layout/%.tcl layout/buf_pcells.py
	mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/buf_pcells.py
	$(draw)

# the switch network, and the current sink with its unit devices in common centroid
build/layout/sw.gds build/layout/sink.gds: build/layout/%.gds: layout/%.tcl
	$(draw)

# what the whole circuit simulates of a drawn block: signoff's extraction, with each set of
# parallel fingers written as one instance and shorted dummies dropped (tools/merge_parallel.py)
merged: build/merged/buf.spice build/merged/cmp.spice build/merged/sw.spice build/merged/sink.spice

build/merged/%.spice: build/layout/%.gds build/cells/%.spice tools/merge_parallel.py | cells
	signoff extract signoff/$*.toml $*
	mkdir -p build/merged
	python3 tools/merge_parallel.py build/extracted/$*.spice $@

doc/layout_%.png: build/layout/%.gds tools/layout_png.py
	klayout -zz -r tools/layout_png.py -rd gds=$< -rd png=$@

build/cosim/seq_cosim.so: rtl/seq.sv tb/seq_cosim.v
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen $(ROOT)/rtl/seq.sv $(ROOT)/tb/seq_cosim.v >vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	test -f $@ || { tail -20 build/cosim/vlnggen.log; exit 1; }

# the main job: whole-circuit conversions at 6.0 pF, mid-scale and frozen trims
convert: all
	$(SIM) convert --corner $(CORNER) --out build/convert_$(CORNER)

test: all
	python3 -m pytest -q tests

# production trim: calibration conversions at each process corner, solved twice; commit the
# table with `cp build/trim/codes.csv trim/codes.csv` after a change of the circuit
trim: all
	python3 tools/trim.py run --out build/trim/codes.csv

signoff: all trim
	signoff run signoff/ditcap.toml

# sense-node leakage, hot and fast against typical
leakage: cells
	$(SIM) cmp_leak --corner tt,ff --out build/leakage

# comparator delay against the initial overdrive
cmp-delay: cells
	$(SIM) cmp_delay --corner tt,ss,ff --out build/cmp_delay

# whole-circuit code across solver settings, for the convergence table in doc/
convergence: all
	signoff sim benches/design.toml convergence --corner tt,ff --at cs=5.2p,6p --out build/convergence

# each block's shortest bench at the crossings of the ranges beyond the sign-off corners
crossings: all
	signoff sim benches/design.toml buffer_ac buf_dc cmp_delay sink_dc refarr_ac powerdown --corner ss,ff_low,ss_bcs,ff_wcs,ss_hot --out build/crossings

clean:
	rm -rf build

# Icarus reset test of the sequencer: prints unknown_outputs
seq-reset:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/seq_reset rtl/seq.sv tb/seq_reset.sv
	vvp -n build/logic/seq_reset | grep -v finish

# self-checking sequencer bench around the model: prints checks and failures
seq-tb:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/seq_tb rtl/seq.sv model/ditcap_model.sv tb/seq_tb.sv
	vvp -n build/logic/seq_tb +ditcap_seed=1

# the datasheet's conversion plot (schematic, tt) from the convert bench's first run; the PNG
# is committed with this generator
doc/convert_tt.png: tools/plot_convert.py
	$(MAKE) convert CORNER=tt
	python3 tools/plot_convert.py build/convert_tt/spec/convert/tt/convert_waves.txt $@

# the sequencer through the stock OpenROAD flow (one thread, about 6 CPU-minutes, part of
# make all): its figures, the routed gate netlist build/flow/seq_routed.v and that netlist as a
# SPICE subcircuit, which the gate-level current benches read
SEQ_PINS = clk rst_n pd start cmp mode rref pda ref_on drv bot sink sel hold botr ready busy done ovf rerr code rcode
FLOW_SOURCES = rtl/seq.sv flow/run flow/config.mk flow/seq.sdc flow/post_cts.tcl flow/make_tracks.tcl flow/fastroute.tcl flow/pre_route_fill.tcl flow/figures.tcl
flow: build/flow/seq_gates.spice

build/flow/seq_routed.v: $(FLOW_SOURCES)
	python3 flow/run

# the flow's figures from the routed design that make built, routing again only if a source
# changed (sign-off's flow bench)
flow-figures:
	$(MAKE) --no-print-directory -s build/flow/seq_routed.v >/dev/null
	python3 flow/run --figures

build/flow/seq_gates.spice: build/flow/seq_routed.v tools/gates_to_spice.py
	python3 tools/gates_to_spice.py $< $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice $@ --pins "$(SEQ_PINS)"

# the sequencer's VDDD current in power-down at transistor level at ff from its routed gates,
# with the clock running and stopped (CI's bench seq_pd, about 5.5 CPU-minutes)
seq-pd: all
	$(SIM) seq_pd --corner ff --out build/seq_pd

# the same gates through a short conversion at ff, from the registers' state after the wake-up
# count (phase 0 is IDLE): the charge per clock while converting (130 clock periods), so it is not in CI
SEQ_AWAKE = asleep=0 pd_sync=0 pda_q=0 ref_on_q=1 drv_q=1 bot_q=0 sink_q=0 sel_q=0 hold_q=0 botr_q=0 ready_q=1 busy_q=0 done_q=0
SEQ_AWAKE += phase=0 count=0 code=0 ovf=0 cmp_sync=3 cmp_fall_sync=3 start_sync=0 start_q=0 mode_sync=0 input2=0 ratiometric=0
SEQ_AWAKE += reference=0 product=0 step=0 rcode_q=0 rerr=0
build/flow/seq_awake.ic: build/flow/seq_gates.spice tools/seq_state.py
	python3 tools/seq_state.py $< $@ --state "$(SEQ_AWAKE)"

seq-current: all build/flow/seq_awake.ic
	signoff sim benches/design.toml seq_current --corner ff --out build/seq_current

# the real-number model against its block runs at one corner (tools/model_bench.py)
model: all
	$(SIM) model --corner $(CORNER) --out build/model_$(CORNER)

# wake-up from power-down and three conversions at one corner
wake: all
	$(SIM) wake --corner $(CORNER) --out build/wake_$(CORNER)

# the datasheet's INL and DNL curves (model, tt) and wake-up plot (tt), from the model and wake
# benches' runs; the PNGs are committed with these generators
doc/linearity_tt.png: tools/plot_linearity.py
	$(MAKE) model CORNER=tt
	python3 tools/plot_linearity.py build/model_tt/spec/model/tt/transfer.txt $@ "Model INL and DNL, tt, frozen trim (block parameters from buf, cmp, sw, sink extracted)"

doc/wake_tt.png: tools/plot_wake.py
	$(MAKE) wake CORNER=tt
	python3 tools/plot_wake.py build/wake_tt/spec/wake/tt/wake_waves.txt $@ "Wake-up and first conversion at 5.6 pF, tt (buf, cmp, sw, sink extracted)"

# PNGs of the leaf schematics, exported by xschem
schematic-pngs:
	tools/schematic_png buf cmp sw ls nol sink refarr

# the production trim on mismatched dice (8 seeds at tt, ss and ff), each die then converted at
# 1.08 and 1.32 V, 0 and 60 C (tools/trim_dice.py): about 144 chained runs of 90 to 150
# CPU-seconds, three at a time, so it is not in CI; the record is build/dice/dice.md
trim-dice: all
	python3 tools/trim_dice.py run -j 3

# RATIO and the absolute code at 6.0 pF against IREF (model, tt), with the block parameters of the
# model bench's run at tt; the PNG is committed with this generator
doc/ratio_iref_tt.png: tools/plot_ratio.py
	$(MAKE) model CORNER=tt
	python3 tools/plot_ratio.py build/model_tt/spec/model/tt/ditcap_params.txt $@ "RATIO and CODE at 6.0 pF against IREF, model at tt (block parameters from the model bench's tt run)"
