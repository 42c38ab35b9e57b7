# dabtapfilter: build, tests, the main job, and sign-off.
#   make setup      install the pinned Python packages (requirements.txt)
#   make            build what the benches need (the sequencer for ngspice's d_cosim)
#   make test       the project's own tests (measurement code, post scripts)
#   make demo       the filter at the typical corner on a two-tone sine: output printed and plotted
#   make signoff    signoff run on every configuration in signoff/ (long: minutes)
PYTHON ?= python3
IVERILOG ?= iverilog
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup test demo signoff clean
all: build/rtl/seq_cosim.vvp

build/rtl/seq_cosim.vvp: rtl/seq_cosim.sv rtl/sequencer.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -s seq_cosim -o $@ rtl/seq_cosim.sv rtl/sequencer.sv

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
