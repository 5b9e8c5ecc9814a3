CONFIG := signoff/polrail.toml
CORNER ?= tt
VVP := build/rtl/polrail_tm.vvp
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := ea bias comp
JOBS ?= 8
CROSSINGS := ss_cold_3v6,ff_hot_3v0,ff_cold_3v0,sf_cold_3v0,sf_cold_3v6,sf_hot_3v0,sf_hot_3v6,fs_cold_3v0,fs_cold_3v6,fs_hot_3v0,fs_hot_3v6,ss_hot_fastrc,ss_cold_fastrc,ff_hot_slowrc,ff_cold_slowrc
CROSSING_BENCHES := dc ac step psrr reg startup testmode bias lshift cosim

.PHONY: all rtl check signoff layout layout-png crossings crossings-schematic clean

all: rtl
	signoff sim $(CONFIG) reg --corner $(CORNER)

rtl: $(VVP)

$(VVP): rtl/polrail_tm.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl < /dev/null

# doc/layout_BLOCK.png, written by layout/snapshot.py from the built GDS
layout-png: layout
	for cell in $(DRAWN); do $(PYTHON_EXE) layout/snapshot.py build/layout/$$cell.gds doc/layout_$$cell.png; done

check: rtl
	tests/run

signoff: rtl layout
	signoff run $(CONFIG)

# crossings: outside CI, about an hour of the machine; dc and testmode run their
# rows' 20 mismatch samples at every crossing
crossings: rtl layout
	signoff sim bench/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j $(JOBS) --out build/crossings
	signoff sim bench/crossings_ea.toml ea_block --corner $(CROSSINGS) -j $(JOBS) --out build/crossings-ea
	signoff sim bench/crossings_comp.toml comp_block --corner $(CROSSINGS) -j $(JOBS) --out build/crossings-comp
	for run in crossings crossings-ea crossings-comp; do tclsh bench/crossings_table.tcl build/$$run/spec/values.csv > build/$$run/matrix.md; done

crossings-schematic: rtl
	signoff sim bench/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --schematic -j $(JOBS) --out build/crossings-schematic
	tclsh bench/crossings_table.tcl build/crossings-schematic/spec/values.csv > build/crossings-schematic/matrix.md

clean:
	rm -rf build spec
