# gibcanal

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := ref trim inmirror core outmirror
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/gibcanal.toml
BENCH ?= ac
CORNER ?= tt
TEMP ?= 27

.PHONY: netlist stab block sim trim test signoff clean

netlist: $(NETLISTS)

stab: build/stab/channel_probed.spice build/stab/ref_probed.spice

# Netlist one leaf, and restore the .subckt lines that xschem comments out on a top cell.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist build/xschem-home/.xschem
	@echo "netlist $*"
	@HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --tcl 'set undo_type memory' \
	  --rcfile $(XSCHEMRC) -o build/netlist -N $*.raw.spice $<
	@sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	  build/netlist/$*.raw.spice > $@
	@rm -f build/netlist/$*.raw.spice
	@grep -q '^\.subckt $* ' $@ || { echo "error: $@ has no .subckt $*"; exit 1; }

# Run one block's own bench at tt with the kit's models and every leaf netlisted so far.
block: build/netlist/$(CELL).spice
	@mkdir -p build/blocks/$(CELL)
	@{ echo "* $(CELL) block bench"; \
	  echo ".lib $(PDK_ROOT)/$(PDK)/libs.tech/combined/sky130.lib.spice tt"; \
	  for file in build/netlist/*.spice; do echo ".include $(CURDIR)/$$file"; done; \
	  tail -n +2 benches/blocks/$(CELL).sp; } > build/blocks/$(CELL)/run.sp
	@cp spice/spiceinit build/blocks/$(CELL)/.spiceinit
	cd build/blocks/$(CELL) && ngspice -b run.sp 2>&1 | tee run.log

# Cut the core's loops and the input mirror's loop open for the Tian probes of the stab bench.
build/stab/channel_probed.spice: build/netlist/core.spice build/netlist/inmirror.spice spice/gibcanal.spice tools/cut_wires.tcl
	@mkdir -p build/stab
	tclsh tools/cut_wires.tcl build/netlist/core.spice core spice/gibcanal.spice gibcanal xcore $@ XMT1:1 XMT3:1 XMC:1 \
	  + build/netlist/inmirror.spice inmirror xin XMPASS:1

# Cut the reference's loop open at the gate of its mirror, for the start-up bench's loop gain.
build/stab/ref_probed.spice: build/netlist/ref.spice tools/cut_wires.tcl
	@mkdir -p build/stab
	tclsh tools/cut_wires.tcl build/netlist/ref.spice ref - - - $@ XMP1:1

# Run one bench at one corner (tt, ss or ff) through signoff's designing command.
sim: netlist stab
	tclsh tools/sim.tcl $(CONFIG) $(BENCH) $(CORNER) $(TEMP)

# Run the production trim at one corner.
trim: netlist stab
	tclsh tools/sim.tcl $(CONFIG) trim $(CORNER) $(TEMP)

# Run everything that CI runs.
test:
	bash tools/test.sh

clean:
	rm -rf build
