CONFIG := signoff/polrail.toml
CORNER ?= tt
VVP := build/rtl/polrail_tm.vvp

.PHONY: all rtl check signoff crossings clean

all: rtl
	signoff sim $(CONFIG) reg --corner $(CORNER)

rtl: $(VVP)

$(VVP): rtl/polrail_tm.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

check: rtl
	tests/run

signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf build spec
