# dabtapfilter: build, tests, the main job, and sign-off.
#   make setup      install the pinned Python packages (requirements.txt)
#   make            build what the benches need: the sequencer through the stock flow (out of tree
#                   in build/flow, about 3 minutes on two cores), its routed gate-level netlist
#                   with the layout's delays for ngspice's d_cosim, its Icarus benches on the RTL
#                   and on the netlist, the drawn coefficient array's GDS
#   make seq-power  the routed sequencer's power from OpenSTA (typical Liberty, fast-mode activity
#                   from a simulation of the netlist), build/gl/power.rpt
#   make layout     the coefficient array's layout, build/layout/coefarray.gds (Magic, batch)
#   make logic      the sequencer's gate-level netlist as a SPICE subcircuit of kit cells,
#                   build/logic/sequencer.spice (the power bench's logic at transistor level)
#   make plot-layout  doc/coefarray_layout.png, the layout's picture (KLayout)
#   make test       the project's own tests (measurement code, post scripts)
#   make demo       the filter at the typical corner on a two-tone sine: output printed and plotted
#   make signoff    signoff run on every configuration in signoff/ (long: minutes)
#   make records    the datasheet's records that no row judges, outside CI: the model's records
#                   (linearity against level and frequency, a long spectrum) from
#                   model/params_tt.json into doc/results/ and doc/model_records.png, and supply
#                   rejection at three ripple frequencies (records/, tt, fast mode, ~40 CPU-minutes)
#   make records-buf  the bank buffers' loop (ac_buf, all six load configurations) at the crossings of
#                   1.14 and 1.32 V with -40 and 85 C for slow, typical and fast devices, both modes
#                   (24 runs, some 40 CPU-minutes), doc/results/buf_pm.csv
#   make records-logic  the sequencer's own power with its routed netlist at transistor level, tt,
#                   both modes (records/, power_logic; two runs of about 50 minutes side by side),
#                   doc/results/power_logic.csv
PYTHON ?= python3
IVERILOG ?= iverilog
MAGIC ?= magic
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
SEQ_TBS := build/tb/seq_tb.vvp build/tb/seq_reset.vvp build/tb/seq_tb_gl.vvp build/tb/seq_reset_gl.vvp \
           build/tb/seq_glitch_gl.vvp

# The kit's cell models: the RTL instantiates the clock gate sg13g2_lgcp_1, the netlist every cell.
# As library files (-l), only the cells used are elaborated.
STDCELL_V := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
CELL_MODELS := -l $(STDCELL_V)/sg13g2_stdcell.v -l $(STDCELL_V)/sg13g2_udp.v
# Icarus prints a "sorry" for each state-dependent edge path of cells the design does not use,
# and, with -gspecify, a warning for each timing check it does not run: kept in the logs.
IVL_RTL := $(IVERILOG) -g2012
IVL_GL := $(IVERILOG) -g2012 -gspecify -ginterconnect

# The sequencer through the stock flow (flow/run.sh, out of tree) and its routed netlist, SEQ_GL:
# the cells and nets that would be built, with the clock tree, buffers and hold delays. Fill and
# decap cells are physical only and not in it.
FLOW_HOME ?= /opt/orfs/flow
FLOW_PLATFORM := $(FLOW_HOME)/platforms/ihp-sg13g2
FLOW_RESULTS := build/flow/orfs/results/ihp-sg13g2/sequencer/base
SEQ_GL := $(FLOW_RESULTS)/6_final.v
SEQ_ODB := $(FLOW_RESULTS)/6_final.odb
SEQ_SDF := build/gl/sequencer.sdf
FLOW_SRC := rtl/sequencer.sv flow/config.mk flow/sequencer.sdc flow/tracks.tcl flow/fastroute.tcl \
            flow/run.sh flow/sta.tcl
TYP_LIB := $(FLOW_PLATFORM)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
# the gate-level benches run the fast mode's clock, 12.5 ns a tick
GL_TICK_NS := 12.5

.PHONY: all setup test demo signoff clean layout plot-layout seq-power records records-buf records-logic logic
all: build/rtl/seq_cosim.vvp build/gl/seq_cosim.vvp $(SEQ_TBS) build/logic/sequencer.spice build/layout/coefarray.gds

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

# The RTL for d_cosim (for comparison runs; the benches load the netlist's, build/gl/seq_cosim.vvp)
build/rtl/seq_cosim.vvp: rtl/seq_cosim.sv rtl/sequencer.sv
	mkdir -p build/rtl
	$(IVL_RTL) -s seq_cosim -o $@ rtl/seq_cosim.sv rtl/sequencer.sv $(CELL_MODELS) \
	    > build/rtl/seq_cosim.log 2>&1 || { cat build/rtl/seq_cosim.log; exit 1; }

# the sequencer's sign-off benches (Icarus): the self-checking bench and the reset test, on the RTL
build/tb/seq_tb.vvp build/tb/seq_reset.vvp: build/tb/%.vvp: tb/%.sv rtl/sequencer.sv
	mkdir -p build/tb
	$(IVL_RTL) -s $* -o $@ tb/$*.sv rtl/sequencer.sv $(CELL_MODELS) \
	    > build/tb/$*.log 2>&1 || { cat build/tb/$*.log; exit 1; }

# The flow, from source, in an emptied build/flow/orfs; make all runs it when the RTL or the
# flow's files change (ORFS itself would not rerun its steps for a changed setting in config.mk).
$(SEQ_GL) $(SEQ_ODB) $(FLOW_RESULTS)/6_final.spef &: $(FLOW_SRC)
	rm -rf build/flow/orfs
	SIGNOFF_DIR= FLOW_HOME=$(FLOW_HOME) sh flow/run.sh

# The routed netlist's delays (flow/sdf.tcl: typical Liberty, extracted parasitics, no derate),
# in the subset Icarus reads (flow/sdf_icarus.py)
$(SEQ_SDF): $(SEQ_ODB) flow/sdf.tcl flow/sdf_icarus.py flow/sequencer.sdc
	mkdir -p build/gl
	SEQ_LIBS=$(TYP_LIB) SEQ_ODB=$(SEQ_ODB) SEQ_SDC=flow/sequencer.sdc SEQ_PLATFORM=$(FLOW_PLATFORM) \
	    SEQ_SDF_OUT=build/gl/sequencer_sta.sdf openroad -exit -no_init -threads 1 flow/sdf.tcl \
	    > build/gl/sdf.log 2>&1 || { tail -20 build/gl/sdf.log; exit 1; }
	$(PYTHON) flow/sdf_icarus.py build/gl/sequencer_sta.sdf $@

# The netlist for d_cosim, without its SDF: with the layout's delays d_cosim put the switch edges
# wrong in slow mode (func at 250 kS/s read 3.5..5.4 % against 0.374 % for the same netlist with
# zero delays and for the RTL; failure note F33). The zero-delay netlist passes seq_tb at both
# modes' ticks and seq_reset (Icarus, by hand: 0 failures of 1247589 checks, 0 unknowns of 106099);
# the netlist with its delays is held by seq_tb_gl, seq_reset_gl and seq_glitch_gl below.
build/gl/seq_cosim.vvp: rtl/seq_cosim.sv $(SEQ_GL)
	mkdir -p build/gl
	$(IVL_GL) -s seq_cosim -o $@ rtl/seq_cosim.sv $(SEQ_GL) \
    $(CELL_MODELS) > build/gl/seq_cosim.log 2>&1 || { cat build/gl/seq_cosim.log; exit 1; }

# The same two benches on the netlist with its delays, at the fast mode's clock, and the pulse
# count through resets (seq_glitch); seq_tb lets a check that falls just after an asynchronous
# reset wait for the reset to reach the outputs.
GL_PARAMS_seq_tb := -Pseq_tb.TRST=2.5
build/tb/seq_tb_gl.vvp build/tb/seq_reset_gl.vvp build/tb/seq_glitch_gl.vvp: build/tb/%_gl.vvp: tb/%.sv tb/seq_sdf.sv $(SEQ_GL) $(SEQ_SDF)
	mkdir -p build/tb
	$(IVL_GL) -s $* -s seq_sdf -P$*.T=$(GL_TICK_NS) $(GL_PARAMS_$*) \
	    -DSEQ_SDF='"$(abspath $(SEQ_SDF))"' -DSEQ_SCOPE=$*.dut -o $@ tb/$*.sv tb/seq_sdf.sv \
	    $(SEQ_GL) $(CELL_MODELS) > build/tb/$*_gl.log 2>&1 || { cat build/tb/$*_gl.log; exit 1; }

# The routed sequencer's power (flow/power.tcl): a VCD of the netlist with its delays in fast mode
# on the default programme (tb/seq_power.sv), then OpenSTA's report_power at the typical Liberty.
build/gl/seq_power.vvp: tb/seq_power.sv tb/seq_sdf.sv $(SEQ_GL) $(SEQ_SDF)
	mkdir -p build/gl
	$(IVL_GL) -s seq_power -s seq_sdf -DSEQ_VCD='"build/gl/seq_power.vcd"' \
	    -DSEQ_SDF='"$(abspath $(SEQ_SDF))"' -DSEQ_SCOPE=seq_power.dut -o $@ tb/seq_power.sv \
	    tb/seq_sdf.sv $(SEQ_GL) $(CELL_MODELS) > build/gl/seq_power.log 2>&1 \
	    || { cat build/gl/seq_power.log; exit 1; }

build/gl/power.rpt: build/gl/seq_power.vvp flow/power.tcl $(SEQ_ODB)
	vvp -n build/gl/seq_power.vvp > build/gl/seq_power.run.log 2>&1 \
	    || { cat build/gl/seq_power.run.log; exit 1; }
	@if grep -q SDF build/gl/seq_power.run.log; then cat build/gl/seq_power.run.log; exit 1; fi
	SEQ_LIBS=$(TYP_LIB) SEQ_ODB=$(SEQ_ODB) SEQ_SDC=flow/sequencer.sdc SEQ_PLATFORM=$(FLOW_PLATFORM) \
	    SEQ_VCD=build/gl/seq_power.vcd SEQ_VCD_SCOPE=seq_power/dut \
	    openroad -exit -no_init -threads 1 flow/power.tcl > build/gl/power.log 2>&1 \
	    || { tail -20 build/gl/power.log; exit 1; }
	@grep -q '^Annotated [1-9][0-9]* pin activities' build/gl/power.log \
	    || { echo "power: the VCD annotated no pin"; exit 1; }
	grep -v '^\[INFO' build/gl/power.log > $@

seq-power: build/gl/power.rpt
	@grep -E '^(Sequential|Combinational|Clock|Total|logic_)' $<

# The sequencer at transistor level (src/seqdrv_gl.spice, the power bench): the stock flow's final
# gate-level netlist (flow/run.sh writes it under build/flow/orfs) read by Yosys against the kit's
# cells as blackboxes in their SPICE port order, written as one subcircuit, sequencer, whose ports
# are the module's (buses most significant bit first) followed by VPWR and VGND. The netlist has no
# power pins: logic/gl2spice.tcl adds the two ports and ties every cell's VDD and VSS pin to them
# (yosys connect -port, cell by cell); constants become VPWR and VGND (write_spice -pos, -neg).
# Not VDD: ngspice would take a late port of that name for the parameter vdd (failure note F32).
# Then each net's route capacitance from the flow's extraction (6_final.spef), lumped to VGND
# (logic/spef_caps.py); a net of the SPEF that the netlist lacks stops it.
LOGIC_GL ?= $(SEQ_GL)
LOGIC_SPEF ?= $(FLOW_RESULTS)/6_final.spef
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
logic: build/logic/sequencer.spice
build/logic/sequencer.spice: $(LOGIC_GL) $(LOGIC_SPEF) logic/gl2spice.tcl logic/spef_caps.py
	mkdir -p build/logic
	rm -f $@ build/logic/sequencer_gates.spice
	GL_NETLIST=$(LOGIC_GL) GL_TOP=sequencer GL_OUT=build/logic/sequencer_gates.spice \
	GL_CELLS=$(STDCELL)/spice/sg13g2_stdcell.spice GL_CDL=$(STDCELL)/cdl/sg13g2_stdcell.cdl \
	    yosys -q -l build/logic/gl2spice.log -c logic/gl2spice.tcl
	$(PYTHON) logic/spef_caps.py $(LOGIC_SPEF) build/logic/sequencer_gates.spice $@

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: all
	$(PYTHON) -m pytest -q tests

demo: all
	signoff sim signoff/dabtapfilter.toml func --corner tt --at hs=1
	$(PYTHON) benches/post/plot_func.py $$(ls -d build/signoff/dabtapfilter.sim.func/spec/func/tt_hs_1* | head -n 1) doc/func_tt.png

# model/params_tt.json: the parameters that one model-bench run at tt wrote (its model_params.json,
# with the run named); the records are the model's, not simulated circuits

signoff: all
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

# psrr: a 10 mV sine on VDD at fs/20, 0.35 fs and 32 fs + fs/20 (where the VCM decap lets VCM
# follow VDD, review finding R-8), each folded to one bin of the sampled output
PSRR_RUNS := lo:rc=1 mid:rc=7 hi:kr=32
records: all model/params_tt.json model/records.py model/dabtap.py
	$(PYTHON) model/records.py model/params_tt.json doc/results doc/model_records.png
	@for r in $(PSRR_RUNS); do tag=$${r%%:*}; at=$${r#*:}; \
	  signoff sim records/dabtapfilter.records.toml psrr --corner tt --at hs=1 --at $$at \
	    --out build/records/psrr_$$tag || exit 1; done
	$(PYTHON) doc/results/psrr_record.py "records run (make records) of commit $$(git rev-parse --short HEAD)" \
	  $$(ls -d build/records/psrr_*/spec/psrr/*)

# the bank buffers' loop at the supply and temperature crossings: the corners tt, ss_cold and ff_hot
# give the devices (with their R and C corners), --at the supply and the temperature
BUF_X_CORNERS := tt ss_cold ff_hot
records-buf: all
	@for c in $(BUF_X_CORNERS); do \
	  signoff sim signoff/dabtapfilter.toml ac_buf --corner $$c --at vdd=1.14,1.32 --at temp=-40,85 \
	    --at hs=0,1 --at nconf=6 --out build/records/buf_$$c || exit 1; done
	$(PYTHON) doc/results/buf_record.py \
	  "ac_buf runs (make records-buf, schematic buffers, extracted array) of commit $$(git rev-parse --short HEAD)" \
	  $$(ls -d build/records/buf_*/spec/ac_buf/*)

# the logic's own power at transistor level (benches/power_logic.sp: the routed netlist as kit cells
# with its route capacitance, and the drivers, each on a supply of its own), tt, both modes, two
# runs side by side of about 50 minutes each, into doc/results/power_logic.csv
records-logic: all
	@for r in fast:1 slow:0; do tag=$${r%%:*}; hs=$${r#*:}; \
	  signoff sim records/dabtapfilter.records.toml power_logic --corner tt --at hs=$$hs \
	    --out build/records/power_logic_$$tag > build/records_power_logic_$$tag.log 2>&1 & done; \
	  wait; cat build/records_power_logic_*.log
	$(PYTHON) doc/results/power_logic_record.py \
	  "power_logic runs (make records-logic, tt) of commit $$(git rev-parse --short HEAD)" \
	  fast=$$(ls -d build/records/power_logic_fast/spec/power_logic/*) \
	  slow=$$(ls -d build/records/power_logic_slow/spec/power_logic/*)

clean:
	rm -rf build
