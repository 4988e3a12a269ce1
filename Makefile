# alphashunt
CONFIG := signoff/alphashunt.toml
CORNER ?= tt

.PHONY: sim bench test signoff lock clean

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

lock:
	signoff lock

clean:
	rm -rf build
