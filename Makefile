# alphashunt
CONFIG := signoff/alphashunt.toml
CORNER ?= tt

.PHONY: sim bench test signoff crossings events sweeps plots datasheet lock layout layout-png model clean

# Built views that the benches simulate
GDS := build/layout/alphashunt_core.gds
OSDI := build/model/alphashunt.osdi

# Main job at one corner
sim: $(GDS)
	signoff sim $(CONFIG) main --corner $(CORNER)

# Any bench at one corner: make bench BENCH=psr CORNER=ss_cold
bench: $(GDS) $(OSDI)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Measurement code
test:
	tclsh tests/all.tcl

# Whole sign-off
signoff: $(GDS) $(OSDI)
	signoff run $(CONFIG)

# Shortest benches at the crossings, outside CI; writes doc/crossings.rst
crossings: $(GDS)
	tclsh tools/crossings.tcl

# Supply events on the macro at the five corners, outside CI; writes doc/supply_events.rst
events: $(GDS)
	tclsh tools/events.tcl

# Model characterised at 36 points and swept over load, outside CI; writes doc/sweeps.rst and its plots
SWEEP_JOBS ?= 4
sweeps: $(GDS) $(OSDI)
	tclsh tools/sweeps.tcl $(SWEEP_JOBS)

# Datasheet plots in doc/plots, drawn from a whole sign-off run
plots:
	tclsh tools/plots.tcl build/signoff/alphashunt/spec doc/plots

# Characteristics tables of doc/datasheet.md from every configuration's run: make datasheet RUN="CI run at 1fe2f53"
datasheet:
	tclsh tools/datasheet.tcl build/signoff/alphashunt/spec build/signoff/alphashunt_core/spec doc/datasheet.md "$(RUN)"
	tclsh tools/datasheet.tcl -block "macro characteristics" build/signoff/alphashunt_macro/spec build/signoff/alphashunt_reference/spec doc/datasheet.md "$(RUN)"

lock:
	signoff lock

# Core layout from the kit's device generators
PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

layout: $(GDS)

$(GDS): layout/alphashunt_core.tcl
	$(MAGIC) layout/alphashunt_core.tcl

# Picture of the built core
layout-png: $(GDS)
	$(PYTHON_EXE) layout/render.py $(GDS) doc/layout.png

# Verilog-A model of the whole regulator
model: $(OSDI)

$(OSDI): model/alphashunt.va
	mkdir -p build/model
	openvaf --target_cpu generic model/alphashunt.va -o $@

clean:
	rm -rf build
