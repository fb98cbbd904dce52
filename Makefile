# gibcanal

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYER_PROPERTIES := $(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/$(PDK).lyp
DRAWN := outmirror core
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
PICTURES := $(DRAWN:%=doc/%_layout.png)
CELLS := ref trim inmirror core outmirror
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/gibcanal.toml
BENCH ?= ac
CORNER ?= tt
TEMP ?= 27

SAMPLES ?= 200
VIEW ?= signoff
CORES ?= 6

.PHONY: crossings supply budget datasheet curves record extract netlist layout pictures check-wiring stab block sim trim model model-check model-record sensitivity noise-split test clean

netlist: $(NETLISTS)

layout: $(LAYOUTS)

pictures: $(PICTURES)

# The generated copies of the channel top and the reference for the stab, startup and power benches
stab: build/stab/channel_probed.spice build/stab/ref_probed.spice build/power/channel_metered.spice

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

# Draw every drawn leaf with the kit's device generators in Magic.
$(LAYOUTS) &: layout/draw.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/draw.tcl < /dev/null

# Extract the core through signoff and check its wiring against the layout's budgets.
check-wiring: build/layout/core.gds build/netlist/core.spice
	signoff extract signoff/core.toml
	tclsh tools/wiring.tcl build/extracted/core.spice

# Draw a picture of one layout for the documents.
doc/%_layout.png: build/layout/%.gds tools/layout_png.py
	GDS=$< PNG=$@ LYP=$(LAYER_PROPERTIES) WIDTH=1200 klayout -zz -r tools/layout_png.py

# Run one block's own bench at tt with the kit's models and every leaf netlisted so far.
block: build/netlist/$(CELL).spice
	@mkdir -p build/blocks/$(CELL)
	@{ echo "* $(CELL) block bench"; \
	  echo ".lib $(PDK_ROOT)/$(PDK)/libs.tech/combined/sky130.lib.spice tt"; \
	  for file in build/netlist/*.spice; do echo ".include $(CURDIR)/$$file"; done; \
	  tail -n +2 benches/blocks/$(CELL).sp | sed 's|^\.include \.\./include/|.include $(CURDIR)/benches/include/|'; } > build/blocks/$(CELL)/run.sp
	@cp spice/spiceinit build/blocks/$(CELL)/.spiceinit
	cd build/blocks/$(CELL) && ngspice -b run.sp 2>&1 | tee run.log

# Cut the core's loops and the input mirror's loop open for the Tian probes of the stab bench.
build/stab/channel_probed.spice: build/netlist/core.spice build/netlist/inmirror.spice spice/gibcanal.spice tools/cut_wires.tcl
	@mkdir -p build/stab
	tclsh tools/cut_wires.tcl build/netlist/core.spice core spice/gibcanal.spice gibcanal xcore $@ XMT1:1 XMT3:1 XMC1:1 XMC2:1 XMSINK_IN:1 XMSINK_OUT:1 \
	  + build/netlist/inmirror.spice inmirror xin XMPASS:1

# Cut the reference's loop open at the gate of its mirror, for the start-up bench's loop gain.
build/stab/ref_probed.spice: build/netlist/ref.spice tools/cut_wires.tcl
	@mkdir -p build/stab
	tclsh tools/cut_wires.tcl build/netlist/ref.spice ref - - - $@ XMP1A:1 XMP1B:1 XMP1C:1 XMP1D:1

# Give each leaf of a copy of the channel top a supply port of its own, for the power bench's breakdown.
build/power/channel_metered.spice: spice/gibcanal.spice tools/meter_supplies.tcl
	@mkdir -p build/power
	tclsh tools/meter_supplies.tcl spice/gibcanal.spice gibcanal vdd $@

# Run one bench at one corner (tt, ss or ff) through signoff's designing command.
sim: netlist stab layout
	tclsh tools/sim.tcl $(CONFIG) $(BENCH) $(CORNER) $(TEMP)

# Run the production trim at one corner.
trim: netlist stab layout
	tclsh tools/sim.tcl $(CONFIG) trim $(CORNER) $(TEMP)

# Run the channel's ac and trim benches and the drawn leaves' own benches, each on the extraction that signoff makes for it.
extract: netlist stab layout
	tclsh tools/sim.tcl $(CONFIG) ac $(CORNER) $(TEMP)
	tclsh tools/sim.tcl $(CONFIG) trim $(CORNER) $(TEMP)
	tclsh tools/sim.tcl signoff/core.toml core $(CORNER) $(TEMP)
	tclsh tools/sim.tcl signoff/outmirror.toml outmirror $(CORNER) $(TEMP)

# Fit the behavioural model from block runs at one corner and compare it with the channel's ac run.
model: netlist stab layout
	tclsh tools/sim.tcl $(CONFIG) model $(CORNER) $(TEMP)

# Run the model's self-checking bench in Icarus.
model-check:
	@mkdir -p build/model
	iverilog -g2012 -o build/model/check.vvp model/gibcanal_model.sv model/model_check.sv
	vvp -n build/model/check.vvp

# Record the model's THD against modulation and a two-tone spectrum at one corner, outside CI.
model-record: netlist stab layout
	tclsh tools/model_record.tcl $(CORNER)

# Run the sign-off, the schematic runs, the curves and the budget, and write doc/datasheet.md from them.
datasheet: netlist stab layout
	tclsh tools/datasheet.tcl run $(CORES)

# Trim the four crossings of process and passives once at 27 C and 1.8 V, hold the codes over supply and temperature, outside CI, into doc/records/crossings.txt.
crossings: netlist stab layout
	tclsh tools/crossings.tcl

# Print each device's share of the untrimmed fc and Q spread and of the passband gain spread at tt.
sensitivity: netlist
	tclsh tools/sensitivity.tcl build/sensitivity

# Split the output noise by block at CORNER (tt, ss or ff) on the schematics.
noise-split: netlist
	tclsh tools/noise_split.tcl build/noise_split $(CORNER)

# Print the fc error budget at tt, ss_cold and ff_hot from block runs, into build/budget/budget.txt.
budget: netlist layout
	tclsh tools/budget.tcl $(CORES)

# Record a long mismatch run of the trim or the code sweep into doc/records, outside CI.
record: netlist stab layout $(if $(filter silicon,$(VIEW)),build/silicon/core.spice)
	tclsh tools/mismatch_record.tcl $(BENCH) $(CORNER) $(SAMPLES) $(TEMP) $(CORES) $(VIEW)

# Extract the core and take Magic's MIM over-count out, for the records of silicon.
build/silicon/core.spice: build/layout/core.gds build/netlist/core.spice tools/silicon_core.tcl tcl/silicon.tcl
	signoff extract signoff/core.toml
	PDK_ROOT=$(PDK_ROOT) PDK=$(PDK) tclsh tools/silicon_core.tcl build/extracted/core.spice $@

# Run the datasheet's main curves and draw them into doc.
curves: netlist stab layout
	tclsh tools/curves.tcl $(CORES)

# Sweep vdd at the codes trimmed at 1.8 V, and each block alone, into doc/records/supply_tt.txt and doc/supply_tt.png.
supply: netlist stab layout
	tclsh tools/supply.tcl

# Run everything that CI runs.
test:
	bash tools/test.sh

clean:
	rm -rf build
