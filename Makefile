# alphashunt
CONFIG := signoff/alphashunt.toml
CORNER ?= tt

.PHONY: sim bench test signoff crossings lock clean

# Main job at one corner
sim:
	signoff sim $(CONFIG) main --corner $(CORNER)

# Any bench at one corner: make bench BENCH=psr CORNER=ss_cold
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Measurement code
test:
	tclsh tests/all.tcl

# Whole sign-off
signoff:
	signoff run $(CONFIG)

# Shortest benches at the crossings, outside CI; writes doc/crossings.rst
crossings:
	tclsh tools/crossings.tcl

lock:
	signoff lock

clean:
	rm -rf build
