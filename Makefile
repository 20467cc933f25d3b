#------------------------------------------------------------
# Makefile   Build, simulate and sign off Wilvane
#------------------------------------------------------------
SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES     := wv_pump wv_drvp wv_ls wv_drvn wv_bulk wv_cfly wv_cout wv_det
NETLISTS   := $(LEAVES:%=build/xschem/%.spice)
SEQ        := build/seq/wv_seq_gates.v build/seq/wv_seq.spice build/seq/wv_seq_run.ic build/seq/wv_seq_burst.ic
MODELS     := build/models/wv_pw2dn.spice
DET_IC     := $(patsubst %,build/det/wv_det_%.ic,startup noload load burst fall)
LAYOUT     := build/layout/wv_core.gds
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER     ?= tt
export TMPDIR := /tmp

.PHONY: all netlist seq models det layout picture crossings mismatch burst-noload sim logic flow curves datasheet test clean

all: netlist seq models det layout

# leaf netlists, one xschem at a time
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile $(XSCHEMRC) -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "error: no .subckt $* in $@"; rm -f $@; exit 1; }

# well diode without series resistance
models: $(MODELS)

build/models/wv_pw2dn.spice: scripts/pw2dn_rs0.py
	python3 scripts/pw2dn_rs0.py $@

# detector at its operating point, for the benches that start with uic
det: $(DET_IC)

$(DET_IC) &: build/xschem/wv_det.spice netlist/wilvane.spice scripts/det_ic.py scripts/kit_cards.py \
	  signoff/wilvane.toml signoff/wilvane.limits.toml
	@mkdir -p build/det
	python3 scripts/det_ic.py --out build/det

# sequencer as kit cells
seq: $(SEQ)

build/seq/wv_seq.json build/seq/wv_seq_gates.v &: rtl/wv_seq.sv scripts/synth_seq.tcl
	@mkdir -p build/seq
	yosys -q -c scripts/synth_seq.tcl -l build/seq/synth.log

build/seq/wv_seq.spice: build/seq/wv_seq.json scripts/seq2spice.py
	python3 scripts/seq2spice.py build/seq/wv_seq.json build/seq

build/seq/wv_seq_run.ic build/seq/wv_seq_burst.ic &: build/seq/wv_seq.spice scripts/seq_run_ic.py
	python3 scripts/seq_run_ic.py build/seq xdut.xseq

# drawn core, written to build/ only
layout: $(LAYOUT)

$(LAYOUT): layout/wv_core.tcl
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/wv_core.tcl </dev/null >build/magic.log 2>&1 \
	  || { tail -20 build/magic.log; rm -f $@; exit 1; }
	@grep '^wv_core:' build/magic.log

# picture of the drawn core for the datasheet
picture: $(LAYOUT)
	$${PYTHON_EXE:-python3} scripts/layout_png.py $(LAYOUT) doc/wv_core_layout.png

# block benches at the corner crossings, outside CI
crossings: netlist models
	python3 scripts/crossings.py

# mismatch spread of the load bench at tt, outside CI
mismatch: all
	signoff sim benches/mismatch.toml load -j 2 --out build/mismatch; \
	  status=$$?; python3 scripts/mismatch_table.py build/mismatch || status=1; exit $$status

# burst bench at no load, one period a corner, outside CI. The first period
# serves, since the start settles within a microsecond of it.
burst-noload: all
	@pids=""; for run in tt:400u ff_hot:200u ss_cold:900u; do \
	  signoff sim signoff/wilvane.toml burst --corner $${run%%:*} --at iload=0 --at nperiod=1 --at tmax=$${run#*:} \
	    --out build/burst_noload/$${run%%:*} > build/burst_noload_$${run%%:*}.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	tail -n 3 build/burst_noload_*.log; exit $$status

# sequencer bench and reset test in Icarus
logic: seq
	scripts/logic_bench.sh

# sequencer through the stock OpenROAD flow
flow:
	flow/wv_seq.sh

# model curves, start-up and burst plots, from the last `make test` and
# the last `make burst-noload` (NOLOAD_RUN names it)
curves:
	python3 -m model.curves --runs build/signoff/wilvane/spec/model \
	  --values build/signoff/wilvane/spec/values.csv --out doc --run "$(RUN)" \
	  --noload build/burst_noload --noload-run "$(NOLOAD_RUN)"
	python3 scripts/startup_plot.py --build build/signoff/wilvane/spec/startup \
	  --out doc/startup.png --run "$(RUN)"
	python3 scripts/burst_plot.py --wave build/signoff/wilvane/spec/model/tt/burst_wave.txt \
	  --out doc/burst.png --title "Bursts at 2 uA, tt, extracted core, the model bench's burst deck, $(RUN)"
	python3 scripts/det_edges.py --runs build/signoff/wilvane/spec/model \
	  --values build/signoff/wilvane/spec/values.csv

# datasheet plots and results table, from the last `make test` (RUN names it)
datasheet: curves
	@test -n "$(RUN)" || { echo "error: give RUN, the run that made the figures"; exit 1; }
	python3 scripts/results_table.py --run "$(RUN)" --out doc/results.rst

# main job: the start-up bench at one corner
sim: all
	signoff sim signoff/wilvane.toml startup --corner $(CORNER)

# everything from source, then the whole sign-off of each configuration
test: all
	python3 -m pytest -q tests
	@echo "== open items (signoff/pending)"; cat signoff/pending
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
