CONFIG := signoff/polrail.toml
CORNER ?= tt
VVP := build/rtl/polrail_tm.vvp build/rtl/tm_harness.vvp
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := ea bias comp
JOBS ?= 8
CROSSINGS := ss_cold_3v6,ff_hot_3v0,ff_cold_3v0,sf_cold_3v0,sf_cold_3v6,sf_hot_3v0,sf_hot_3v6,fs_cold_3v0,fs_cold_3v6,fs_hot_3v0,fs_hot_3v6,ss_hot_fastrc,ss_cold_fastrc,ff_hot_slowrc,ff_cold_slowrc
CROSSING_BENCHES := dc ac step psrr reg startup testmode bias lshift cosim por line
COMPARE_CORNERS := tt,ss_cold,ss_hot,ff_hot,ff_cold,ss_hot_fastrc,ss_cold_fastrc,ff_hot_slowrc,ff_cold_slowrc,sf_cold_3v0,sf_cold_3v6,sf_hot_3v0,sf_hot_3v6,fs_cold_3v0,fs_cold_3v6,fs_hot_3v0,fs_hot_3v6

.PHONY: all rtl check signoff layout layout-png crossings crossings-schematic compare-rc startup-ms flow datasheet model-params model-psrr model-screen clean

all: rtl
	signoff sim $(CONFIG) reg --corner $(CORNER)

rtl: $(VVP)

build/rtl/polrail_tm.vvp: rtl/polrail_tm.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# the co-simulation's logic, powered from vcore (bench/tm_logic.inc)
build/rtl/tm_harness.vvp: rtl/polrail_tm.sv bench/tm_harness.sv
	mkdir -p build/rtl
	iverilog -g2012 -s tm_harness -o $@ $^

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
# rows' 20 mismatch samples at every crossing. A missed row is a record here, not a
# stop, so the tables are written either way.
crossings: rtl layout
	-signoff sim bench/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j $(JOBS) --out build/crossings
	-signoff sim bench/crossings_ea.toml ea_block --corner $(CROSSINGS) -j $(JOBS) --out build/crossings-ea
	-signoff sim bench/crossings_comp.toml comp_block --corner $(CROSSINGS) -j $(JOBS) --out build/crossings-comp
	for run in crossings crossings-ea crossings-comp; do tclsh bench/crossings_table.tcl build/$$run/spec/values.csv > build/$$run/matrix.md; done

crossings-schematic: rtl
	-signoff sim bench/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --schematic -j $(JOBS) --out build/crossings-schematic
	tclsh bench/crossings_table.tcl build/crossings-schematic/spec/values.csv > build/crossings-schematic/matrix.md

# the tracking nulling resistor against a fixed rppd one (bench/comp_rc.spice), both
# schematic, with the same benches and corners; outside CI, about 12 minutes at JOBS=2.
# The quiescent current runs at tt alone.
compare-rc:
	-signoff sim bench/crossings.toml ac step --corner $(COMPARE_CORNERS) --schematic -j $(JOBS) --out build/compare-rc/tracking
	-signoff sim bench/compare_rc.toml ac step --corner $(COMPARE_CORNERS) --schematic -j $(JOBS) --out build/compare-rc/fixed
	-signoff sim bench/crossings.toml dc --corner tt --samples 0 --schematic -j $(JOBS) --out build/compare-rc/tracking-iq
	-signoff sim bench/compare_rc.toml dc --corner tt --samples 0 --schematic -j $(JOBS) --out build/compare-rc/fixed-iq
	for side in tracking fixed; do cat build/compare-rc/$$side/spec/values.csv > build/compare-rc/$$side.csv; tail -n +2 build/compare-rc/$$side-iq/spec/values.csv >> build/compare-rc/$$side.csv; done
	tclsh bench/compare_rc_table.tcl build/compare-rc/tracking.csv build/compare-rc/fixed.csv > build/compare-rc/table.md
	cat build/compare-rc/table.md

MODEL_RECORDS := build/model-records
MODEL_PARAMS = $(MODEL_RECORDS)/char/spec/model/$(CORNER)/model.params

# the model's parameters at $(CORNER), from the model bench on the extracted core; a
# missed model row does not stop the records, which need only the parameter file
model-params: layout
	-signoff sim $(CONFIG) model --corner $(CORNER) -j 1 --out $(MODEL_RECORDS)/char
	test -s $(MODEL_PARAMS)

# model records: outside CI, a few minutes each; doc/model-records.md keeps them
model-psrr: model-params
	-signoff sim $(CONFIG) psrr --corner $(CORNER) -j 1 --out $(MODEL_RECORDS)/psrr-run
	tclsh model/model_records.tcl psrr $(MODEL_PARAMS) $(MODEL_RECORDS)/psrr-run/spec/psrr/$(CORNER)_iload_10m/psrr.dat $(MODEL_RECORDS)/psrr-$(CORNER) > $(MODEL_RECORDS)/psrr-$(CORNER).md && cat $(MODEL_RECORDS)/psrr-$(CORNER).md

model-screen: model-params
	-signoff sim signoff/ea.toml ea_block --corner $(CORNER) --samples 20 -j $(JOBS) --out $(MODEL_RECORDS)/offset-$(CORNER)
	tclsh model/model_records.tcl screen $(MODEL_PARAMS) $(MODEL_RECORDS)/offset-$(CORNER) $(CORNER) $(MODEL_RECORDS)/screen-$(CORNER) > $(MODEL_RECORDS)/screen-$(CORNER).md && cat $(MODEL_RECORDS)/screen-$(CORNER).md

# power-up on 1 and 10 ms vin ramps at the signed corners: outside CI, a few minutes
startup-ms: rtl layout
	signoff sim $(CONFIG) startup --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --at tramp=1m,10m -j $(JOBS) --out build/startup-ms

# the logic through the stock OpenROAD flow, in build/flow
flow:
	tclsh flow/flow.tcl

# doc/datasheet.md and its plots from the last whole signoff run, the layout plots
# from the GDS that make layout builds now
datasheet: layout-png
	tclsh doc/datasheet.tcl

clean:
	rm -rf build spec
