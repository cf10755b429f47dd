# ----------------------------------------------------------------------------
# Makefile  netlists, simulation and sign-off of the Holvane channel
# ----------------------------------------------------------------------------

SHELL     := bash
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS     := preamp feedback shaper_amp buffer bias blh
NETLISTS  := $(CELLS:%=build/netlist/%.spice)
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN     := feedback preamp bias
JOBS      := 4

.PHONY: all netlists probe model layout layout-png sim test tcltest signoff crossings noise-budget modes records plots schematics clean

all: netlists layout probe model

netlists: $(NETLISTS)

probe: build/netlist/preamp_probe.spice build/netlist/feedback_probe.spice

model: build/model/holvane.osdi

# the channel's Verilog-A model, compiled for ngspice
build/model/holvane.osdi: model/holvane.va
	@mkdir -p build/model
	openvaf $< -o $@

# xschem leaf cells, each netlisted as a subcircuit with its port order
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $<
	@grep -q '^\.subckt $* ' $@ || { echo "error: $@ has no .subckt $*"; rm -f $@; exit 1; }

# a copy of the drawn preamplifier, cut from its extracted netlist, with the
# two booster outputs cut from the cascode gates (every finger) and brought
# out as ports, for the booster loop benches
build/netlist/preamp_probe.spice: build/layout/core.done build/netlist/preamp.spice
	signoff extract signoff/core.toml preamp
	awk '/^\.subckt preamp / { sub(/^\.subckt preamp /, ".subckt preamp_probe "); $$0 = $$0 " g2 g2_gate g4 g4_gate"; heads++ } \
	     /^X/ && $$3 == "g2" && ($$2 == "pc" || $$4 == "pc") { $$3 = "g2_gate"; cut2++ } \
	     /^X/ && $$3 == "g4" && ($$2 == "pc" || $$4 == "pc") { $$3 = "g4_gate"; cut4++ } \
	     { print } \
	     END { if (heads != 1 || !cut2 || !cut4) { print "error: booster nets not found" > "/dev/stderr"; exit 1 } }' \
	    build/extracted/preamp.spice > $@ || { rm -f $@; exit 1; }

# a copy of the drawn feedback cell, cut from its extracted netlist, with the
# gate of its pair's `out` device (every finger) cut from `out` and brought
# out as a port, for the reset loop bench; C_f stays on `out`
build/netlist/feedback_probe.spice: build/layout/core.done build/netlist/feedback.spice
	signoff extract signoff/core.toml feedback
	awk '/^\.subckt feedback / { sub(/^\.subckt feedback /, ".subckt feedback_probe "); $$0 = $$0 " out_gate"; heads++ } \
	     /^X/ && $$3 == "out" && $$6 ~ /fet/ { $$3 = "out_gate"; cut++ } \
	     { print } \
	     END { if (heads != 1 || !cut) { print "error: the pair gate on out not found" > "/dev/stderr"; exit 1 } }' \
	    build/extracted/feedback.spice > $@ || { rm -f $@; exit 1; }

# the drawn core: one Magic script writes every drawn cell and its device
# cells into build/layout (build output, never committed)
layout: build/layout/core.done

build/layout/core.done: layout/core.tcl
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null > build/magic.log 2>&1 \
	    || { tail -20 build/magic.log; exit 1; }
	@for cell in $(DRAWN); do test -s build/layout/$$cell.mag \
	    || { tail -20 build/magic.log; echo "error: no build/layout/$$cell.mag"; exit 1; }; done
	touch $@

# a picture of the drawn core, from the GDS that signoff writes on extraction
layout-png: layout netlists
	signoff extract signoff/core.toml $(DRAWN)
	$(PYTHON_EXE) layout/render.py doc/core_layout.png $(DRAWN:%=build/extracted/%.gds)

# the channel at typical: gain, peaking time, power and ENC
sim: all
	signoff sim signoff/holvane.toml pulse noise --corner tt --samples 0

# outside CI: each block's shortest bench at the crossings, and the noise
# budget by contributor on the schematic at typical and the worst crossing
crossings: all
	tclsh tools/crossings.tcl --jobs $(JOBS) doc/crossings.md

modes: all
	tclsh tools/modes.tcl --jobs $(JOBS) $(MODES_FLAGS) doc/modes.md $(MODES_CORNERS)

noise-budget: all
	@for corner in tt ss_hot_lv_low; do \
	    signoff sim signoff/crossings/crossings.toml noise_budget --corner $$corner \
	        --schematic --at cdet=5p --at ileak=10n --out build/noise-budget/$$corner || exit 1; \
	done

# outside CI: the records that the model carries (linearity, pile-up,
# overload), each corner a job, its model fitted there from block runs
RECORD_CORNERS := tt ss_cold ff_hot
records: all
	$(MAKE) $(RECORD_CORNERS:%=build/records/%.rec)
	tclsh tools/records.tcl write doc/records build/records $(RECORD_CORNERS)

build/records/%.rec: FORCE
	@mkdir -p build/records
	tclsh tools/records.tcl run build/records $*

# outside CI: the datasheet's plots, from ngspice runs and the records
plots: all
	tclsh tools/plots.tcl --jobs $(JOBS) doc/plots $(RECORD_CORNERS)

# the leaf schematics as PNG, for the datasheet
schematics:
	tools/schematics.sh doc/schematics $(CELLS)

FORCE:

test: tcltest signoff

tcltest:
	tclsh tests/all.tcl

# every configuration, whole; a FAIL or ERROR fails the target
signoff: all
	@status=0; for config in $(CONFIGS); do \
	    start=$$(date +%s); \
	    signoff run $$config || status=1; \
	    echo "time: $$config $$(( $$(date +%s) - start )) s"; \
	done; exit $$status

clean:
	rm -rf build
