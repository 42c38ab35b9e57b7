# dabtapfilter: build, tests, the main job, and sign-off.
#   make setup      install the pinned Python packages (requirements.txt)
#   make            build what the benches need (the sequencer for ngspice's d_cosim, its two
#                   Icarus benches, the drawn coefficient array's GDS)
#   make layout     the coefficient array's layout, build/layout/coefarray.gds (Magic, batch)
#   make plot-layout  doc/coefarray_layout.png, the layout's picture (KLayout)
#   make test       the project's own tests (measurement code, post scripts)
#   make demo       the filter at the typical corner on a two-tone sine: output printed and plotted
#   make signoff    signoff run on every configuration in signoff/ (long: minutes)
#   make records    the model's records too long for CI (linearity against level and frequency,
#                   a long spectrum) from model/params_tt.json, into doc/results/ and
#                   doc/model_records.png
PYTHON ?= python3
IVERILOG ?= iverilog
MAGIC ?= magic
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
SEQ_TBS := build/tb/seq_tb.vvp build/tb/seq_reset.vvp

.PHONY: all setup test demo signoff clean layout plot-layout records
all: build/rtl/seq_cosim.vvp $(SEQ_TBS) build/layout/coefarray.gds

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

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: all
	$(PYTHON) -m pytest -q tests

demo: all
	signoff sim signoff/dabtapfilter.toml func --corner tt --at hs=1
	$(PYTHON) benches/post/plot_func.py $$(ls -d build/signoff/dabtapfilter.sim.func/spec/func/tt_hs_1* | head -n 1) doc/func_tt.png

# model/params_tt.json: the parameters that one model-bench run at tt wrote (its model_params.json,
# with the run named); the records are the model's, not simulated circuits
records: model/params_tt.json model/records.py model/dabtap.py
	$(PYTHON) model/records.py model/params_tt.json doc/results doc/model_records.png

signoff: all
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

clean:
	rm -rf build
