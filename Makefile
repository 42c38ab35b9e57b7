# dabtapfilter: build, tests, the main job, and sign-off.
#   make setup      install the pinned Python packages (requirements.txt)
#   make            build what the benches need (the sequencer for ngspice's d_cosim, its two
#                   Icarus benches, its gate-level netlist in SPICE, the drawn coefficient array's GDS)
#   make layout     the coefficient array's layout, build/layout/coefarray.gds (Magic, batch)
#   make logic      the sequencer's gate-level netlist as a SPICE subcircuit of kit cells,
#                   build/logic/sequencer.spice (the power bench's logic at transistor level)
#   make plot-layout  doc/coefarray_layout.png, the layout's picture (KLayout)
#   make test       the project's own tests (measurement code, post scripts)
#   make demo       the filter at the typical corner on a two-tone sine: output printed and plotted
#   make signoff    signoff run on every configuration in signoff/ (long: minutes)
PYTHON ?= python3
IVERILOG ?= iverilog
MAGIC ?= magic
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
SEQ_TBS := build/tb/seq_tb.vvp build/tb/seq_reset.vvp

.PHONY: all setup test demo signoff clean layout plot-layout logic
all: build/rtl/seq_cosim.vvp $(SEQ_TBS) build/logic/sequencer.spice build/layout/coefarray.gds

layout: build/layout/coefarray.gds

# Magic runs the script from the project's root; a Tcl error leaves no GDS, and make fails.
build/layout/coefarray.gds: layout/coefarray.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/coefarray.tcl > build/layout/coefarray.log 2>&1
	@if [ ! -s $@ ] || grep -q "^Error" build/layout/coefarray.log; then cat build/layout/coefarray.log; exit 1; fi
	@grep "^coefarray:" build/layout/coefarray.log

plot-layout: build/layout/coefarray.gds
	$(PYTHON) layout/plot_layout.py build/layout/coefarray.gds doc/coefarray_layout.png

build/rtl/seq_cosim.vvp: rtl/seq_cosim.sv rtl/sequencer.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -s seq_cosim -o $@ rtl/seq_cosim.sv rtl/sequencer.sv

# the sequencer's sign-off benches (Icarus): the self-checking bench and the reset test
build/tb/%.vvp: tb/%.sv rtl/sequencer.sv
	mkdir -p build/tb
	$(IVERILOG) -g2012 -s $* -o $@ tb/$*.sv rtl/sequencer.sv

# The sequencer at transistor level (src/seqdrv_gl.spice, the power bench): the stock flow's final
# gate-level netlist (flow/run.sh writes it under build/flow/orfs) read by Yosys against the kit's
# cells as blackboxes in their SPICE port order, written as one subcircuit, sequencer, whose ports
# are the module's (buses most significant bit first) followed by VPWR and VGND. The netlist has no
# power pins: logic/gl2spice.tcl adds the two ports and ties every cell's VDD and VSS pin to them
# (yosys connect -port, cell by cell); constants become VPWR and VGND (write_spice -pos, -neg).
# Not VDD: ngspice would take a late port of that name for the parameter vdd (failure note F27).
LOGIC_GL ?= build/flow/orfs/results/ihp-sg13g2/sequencer/base/6_final.v
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
logic: build/logic/sequencer.spice
build/logic/sequencer.spice: $(LOGIC_GL) logic/gl2spice.tcl
	mkdir -p build/logic
	rm -f $@
	GL_NETLIST=$(LOGIC_GL) GL_TOP=sequencer GL_OUT=$@ \
	GL_CELLS=$(STDCELL)/spice/sg13g2_stdcell.spice GL_CDL=$(STDCELL)/cdl/sg13g2_stdcell.cdl \
	    yosys -q -l build/logic/gl2spice.log -c logic/gl2spice.tcl

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: all
	$(PYTHON) -m pytest -q tests

demo: all
	signoff sim signoff/dabtapfilter.toml func --corner tt --at hs=1
	$(PYTHON) benches/post/plot_func.py $$(ls -d build/signoff/dabtapfilter.sim.func/spec/func/tt_hs_1* | head -n 1) doc/func_tt.png

signoff: all
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

clean:
	rm -rf build
