# fogquad build, simulation and checks

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
SCHEMATICS := $(sort $(wildcard cells/*.sch))
CELL_NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCHEMATICS))
PATTERN ?= tests/cases/pattern.hex
CORNER ?= tt
PYTHON_EXE ?= python3

.PHONY: all cells array seq layout layout-png test check bench-cpu read-tt crossings mismatch-groups clean

all: cells array seq layout

# SCHEMATIC NETLISTS
cells: $(CELL_NETLISTS)

# xschem wants its own folder in HOME, and exits early when many runs start at once
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(CURDIR)/build/cells --netlist_filename $*.spice $<
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@" >&2; rm -f $@; exit 1; }

# SEQUENCER
KIT_CELLS := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

seq: build/seq/fogquad_seq.spice

build/seq/fogquad_seq.json: rtl/fogquad_seq.sv scripts/synth_seq.tcl
	@mkdir -p build/seq
	TMPDIR=/tmp yosys -q -l build/seq/synth.log -c scripts/synth_seq.tcl

build/seq/fogquad_seq.spice: build/seq/fogquad_seq.json scripts/netlist_spice.tcl
	tclsh scripts/netlist_spice.tcl $< $(KIT_CELLS) $@

# LAYOUT
# A Tcl error leaves Magic's exit status at 0, so the log and the GDS are checked too.
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

LAYOUTS := build/layout/comparator.gds build/layout/colload.gds

layout: $(LAYOUTS)

# One Magic run draws every cell
$(LAYOUTS) &: layout/readchan.tcl build/cells/comparator.spice build/cells/colload.spice
	@mkdir -p build/layout
	rm -f $(LAYOUTS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/readchan.tcl > build/layout/readchan.log 2>&1 < /dev/null
	@for cell in comparator colload; do \
	    grep -q "^readchan: $$cell " build/layout/readchan.log && test -s build/layout/$$cell.gds || \
	    { grep '^readchan' build/layout/readchan.log >&2; rm -f $(LAYOUTS); exit 1; }; \
	done

# The picture in doc/ is committed; rerun this after a layout change
layout-png: $(LAYOUTS)
	$(PYTHON_EXE) scripts/layout_png.py doc/readchan_layout.png $(LAYOUTS)

# ARRAY AND BENCH INPUTS
array: build/spice/array.spice build/bench/read_stimulus.spice

build/spice/array.spice: $(PATTERN) scripts/gen_array.tcl
	@mkdir -p build/spice
	tclsh scripts/gen_array.tcl $(PATTERN) $@

# One run writes the stimulus and expected data of the read, read2 and wake benches.
# The qualification pattern must give every case the benches ask for.
build/bench/read_stimulus.spice: $(PATTERN) scripts/stimulus.tcl scripts/gen_array.tcl
	tclsh scripts/stimulus.tcl $(if $(filter tests/cases/pattern.hex,$(PATTERN)),--full) $(PATTERN) build/bench

# CHECKS
test:
	@mkdir -p build
	tclsh tests/all.tcl

read-tt: all
	signoff sim signoff/fogquad.toml read --corner $(CORNER)

# MISMATCH BY DEVICE GROUP
# A levels run with 30 samples at each corner, then the same samples again
# with mismatch on one group at a time (cells, references, loads, replica).
# The run's own verdict is in its log; the groups need only its sample folders.
# Outside CI: about 8 CPU minutes for the run and 32 for the groups a corner.
GROUP_CORNERS ?= tt ss_cold

mismatch-groups: all
	@mkdir -p build/mismatch
	@for corner in $(GROUP_CORNERS); do \
	    signoff sim signoff/fogquad.toml levels --corner $$corner --samples 30 -j 2 \
	        --out build/mismatch/$$corner > build/mismatch/$$corner.log; \
	    echo "sigma of each gap in mV by group, $$corner:"; \
	    tclsh scripts/mismatch_groups.tcl build/mismatch/$$corner/spec/levels \
	        build/mismatch/$$corner/groups || exit 1; \
	done

# Every configuration in signoff/, then the list of what is still open
check: all test
	@status=0; \
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	$(MAKE) --no-print-directory bench-cpu; \
	exit $$status

# ngspice's total analysis time of each run in the last signoff run, summed by
# bench. This ngspice build takes it from the wall clock, so it is CPU time only
# while every run has a core of its own.
BENCHES := read read2 wake release levels offset loop

bench-cpu:
	@echo "analysis minutes by bench (wall clock of each run):"; \
	for bench in $(BENCHES); do \
	    awk -v bench=$$bench '/^Total analysis time/ {last[FILENAME] = $$NF} \
	        END {for (run in last) {sum += last[run]; count++} \
	            printf "  %-7s %7.1f in %d runs\n", bench, sum / 60, count}' \
	        $$(ls build/signoff/fogquad/spec/$$bench/*/run.log 2>/dev/null) < /dev/null; \
	done

# CROSSINGS
# Each block's shortest bench once at every crossing, nominal devices only.
# The figures of each run stay in build/crossings/CORNER-BENCH/spec/values.csv.
CROSSINGS := ss_hot_low ff_hot_low ff_cold_high ss_cold_high ff_hot_rcslow ss_cold_rcfast
CROSSING_BENCHES := levels offset loop wake

crossings: all
	@mkdir -p build/crossings; : > build/crossings/results.txt; status=0; \
	for corner in $(CROSSINGS); do \
	    for bench in $(CROSSING_BENCHES); do \
	        command="signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 -j 1"; \
	        echo "$$ $$command" | tee -a build/crossings/results.txt; \
	        log=build/crossings/$$corner-$$bench.log; \
	        $$command --out build/crossings/$$corner-$$bench > $$log 2>&1 || status=1; \
	        tee -a build/crossings/results.txt < $$log; \
	    done; \
	done; \
	exit $$status

clean:
	rm -rf build
