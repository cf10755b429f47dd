# ----------------------------------------------------------------------------
# Makefile  netlists, simulation and sign-off of the Holvane channel
# ----------------------------------------------------------------------------

SHELL     := bash
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS     := preamp feedback shaper_amp buffer bias
NETLISTS  := $(CELLS:%=build/netlist/%.spice)
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN     := feedback preamp

.PHONY: all netlists layout layout-png sim test tcltest signoff crossings noise-budget modes clean

all: netlists layout

netlists: $(NETLISTS) build/netlist/preamp_probe.spice

# xschem leaf cells, each netlisted as a subcircuit with its port order
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $<
	@grep -q '^\.subckt $* ' $@ || { echo "error: $@ has no .subckt $*"; rm -f $@; exit 1; }

# a copy of the preamplifier with the two booster outputs cut from the
# cascode gates and brought out as ports, for the booster loop benches
build/netlist/preamp_probe.spice: build/netlist/preamp.spice
	sed -e 's/^\.subckt preamp in pre ib vdd vss$$/.subckt preamp_probe in pre ib vdd vss g2 g2_gate g4 g4_gate/' \
	    -e 's/^XMcn pc g2 n1 vss /XMcn pc g2_gate n1 vss /' \
	    -e 's/^XMcp pc g4 n3 vdd /XMcp pc g4_gate n3 vdd /' $< > $@
	@test $$(grep -c -e '^\.subckt preamp_probe ' -e '^XMcn pc g2_gate ' -e '^XMcp pc g4_gate ' $@) -eq 3 \
	    || { echo "error: $@: booster nets not found in $<"; rm -f $@; exit 1; }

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
sim: netlists
	signoff sim signoff/holvane.toml pulse noise --corner tt --samples 0

# outside CI: each block's shortest bench at the crossings, and the noise
# budget by contributor on the schematic at typical and the worst crossing
crossings: netlists
	tclsh tools/crossings.tcl doc/crossings.md

modes: netlists
	tclsh tools/modes.tcl doc/modes.md

noise-budget: netlists
	@for corner in tt ss_hot_lv_low; do \
	    signoff sim signoff/crossings/crossings.toml noise_budget --corner $$corner \
	        --schematic --at cdet=5p --at ileak=10n || exit 1; \
	done

test: tcltest signoff

tcltest:
	tclsh tests/all.tcl

# every configuration, whole; a FAIL or ERROR fails the target
signoff: netlists
	@status=0; for config in $(CONFIGS); do \
	    start=$$(date +%s); \
	    signoff run $$config || status=1; \
	    echo "time: $$config $$(( $$(date +%s) - start )) s"; \
	done; exit $$status

clean:
	rm -rf build
