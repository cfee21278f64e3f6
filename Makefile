# Ebtaper: 3.3 V cells for IHP SG13G2

export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1
ifndef PDK_ROOT
$(error PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2)
endif
ifndef FLOW_HOME
$(error FLOW_HOME is not set: it must name OpenROAD-flow-scripts' flow folder)
endif

# BUILD and CELLS_DIR move only the per-cell steps (CDL, layout, site LEF),
# which the build tests run on cases of their own; every step after
# extraction reads build/, as the sign-off configuration does.
BUILD ?= build
CELLS_DIR ?= cells
CELLS := ebtaper_inv_1 ebtaper_inv_2 ebtaper_inv_4 ebtaper_inv_8 ebtaper_nand2_1 ebtaper_nor2_1 \
	ebtaper_nand3_1 ebtaper_a21oi_1 ebtaper_buf_1 ebtaper_dlhrq_1 ebtaper_tiehi ebtaper_tielo ebtaper_tap \
	ebtaper_fill_1 ebtaper_fill_2 ebtaper_endcap
SITE := ebtaper_hvsite
TCLSH ?= tclsh

DRAW := cells/hv_draw.tcl template/hv_template.tcl tools/layout.tcl

.PHONY: all cdl layout lef extract lib verilog flow datasheets pictures test signoff results check balance drive \
	sizes spec review views clean shuttle-drc
.SECONDARY:
.SECONDEXPANSION:

all: cdl layout lef extract lib verilog flow datasheets

SLICE := ebtaper_slice
BANK := ebtaper_bank2
BANK_SLICES := 2

cdl: $(CELLS:%=$(BUILD)/cdl/%.cdl) $(BUILD)/cdl/$(SLICE).cdl $(BUILD)/cdl/$(BANK).cdl
layout: $(CELLS:%=$(BUILD)/gds/%.gds) $(BUILD)/gds/$(SLICE).gds $(BUILD)/gds/$(BANK).gds
lef: $(BUILD)/lef/$(SITE).lef

$(BUILD)/cdl/%.cdl: $(CELLS_DIR)/$$*/$$*.sch $(CELLS_DIR)/$$*/$$*.sym tools/cdl.tcl xschemrc
	$(TCLSH) tools/cdl.tcl $* $< $@

# the slice's schematic instantiates our cells' symbols
$(BUILD)/cdl/$(SLICE).cdl: slice/$(SLICE).sch slice/$(SLICE).sym $(foreach c,$(CELLS),cells/$(c)/$(c).sch cells/$(c)/$(c).sym) tools/cdl.tcl xschemrc
	$(TCLSH) tools/cdl.tcl $(SLICE) $< $@

# the bank's schematic is generated for its number of slices
$(BUILD)/sch/$(BANK).sch: macro/schematic.tcl slice/sizing.tcl slice/$(SLICE).sym
	$(TCLSH) macro/schematic.tcl $(BANK) $(BANK_SLICES) $@

$(BUILD)/cdl/$(BANK).cdl: $(BUILD)/sch/$(BANK).sch slice/$(SLICE).sch slice/$(SLICE).sym \
		$(foreach c,$(CELLS),cells/$(c)/$(c).sch cells/$(c)/$(c).sym) tools/cdl.tcl xschemrc
	$(TCLSH) tools/cdl.tcl $(BANK) $< $@

# Magic writes the GDS, the LEF and the .mag in one run
$(BUILD)/gds/%.gds: $(CELLS_DIR)/$$*/$$*.tcl $(DRAW)
	$(TCLSH) tools/layout.tcl $* $< $(BUILD)

$(BUILD)/lef/%.lef: $(BUILD)/gds/%.gds ;

# the slice reads the row cells' GDS and LEF and the committed sizes
$(BUILD)/gds/$(SLICE).gds: slice/$(SLICE).tcl slice/sizes.tcl slice/sizing.tcl $(DRAW) \
		$(CELLS:%=$(BUILD)/gds/%.gds)
	$(TCLSH) tools/layout.tcl $(SLICE) $< $(BUILD)

# the bank tiles the slice's and the end cap's GDS
$(BUILD)/gds/$(BANK).gds: macro/tiler.tcl $(DRAW) $(BUILD)/gds/$(SLICE).gds $(BUILD)/gds/ebtaper_endcap.gds
	$(TCLSH) tools/layout.tcl $(BANK) $< $(BUILD) $(BANK_SLICES)

# the netlists with parasitics that the studies and the sign-off simulate;
# the bank has a target of its own, so that tiling it again does not
# characterise every cell again
extract: build/extracted/.stamp build/extracted/$(BANK).spice

build/extracted/.stamp: $(CELLS:%=build/gds/%.gds) $(CELLS:%=build/cdl/%.cdl) build/lef/$(SITE).lef \
		build/gds/$(SLICE).gds build/cdl/$(SLICE).cdl
	signoff extract --out build/signoff/extract-cells signoff/ebtaper.toml $(CELLS) $(SLICE)
	touch $@

build/extracted/$(BANK).spice: build/gds/$(BANK).gds build/cdl/$(BANK).cdl
	signoff extract --out build/signoff/extract-bank signoff/ebtaper.toml $(BANK)

# Liberty at both corners and Verilog with the typical delays
CORNERS := typ_3p30V_25C slow_3p00V_25C
LOGIC := ebtaper_inv_1 ebtaper_inv_2 ebtaper_inv_4 ebtaper_inv_8 ebtaper_nand2_1 ebtaper_nor2_1 \
	ebtaper_nand3_1 ebtaper_a21oi_1 ebtaper_buf_1 ebtaper_dlhrq_1 ebtaper_tiehi ebtaper_tielo
LIBS := $(CORNERS:%=build/lib/ebtaper_%.lib) $(CORNERS:%=build/lib/$(SLICE)_%.lib)
BANK_LIBS := $(CORNERS:%=build/lib/$(BANK)_%.lib)
lib: $(LIBS) $(BANK_LIBS)
verilog: $(LOGIC:%=build/verilog/%.v) build/verilog/$(SLICE).v build/verilog/$(BANK).v

$(LIBS) &: build/extracted/.stamp char/liberty.tcl char/latch.tcl char/slice.tcl char/events.tcl \
		char/jobs.tcl slice/sizes.tcl
	$(TCLSH) char/liberty.tcl build/char/lib build/lib

# the bank's Liberty is the slice's, a bus bit a slice, with the leakage of
# each state that the sign-off's vectors of the bank reach
$(BANK_LIBS): build/lib/$(BANK)_%.lib: build/lib/$(SLICE)_%.lib char/bank.tcl build/lef/$(BANK).lef \
		signoff/ebtaper.toml
	$(TCLSH) char/bank.tcl $< $(BANK) $(BANK_SLICES) build/lef/$(BANK).lef $@ signoff/ebtaper.toml

$(LOGIC:%=build/verilog/%.v) &: build/lib/ebtaper_typ_3p30V_25C.lib char/verilog.tcl
	$(TCLSH) char/verilog.tcl $< build/verilog

build/verilog/$(SLICE).v: build/lib/$(SLICE)_typ_3p30V_25C.lib char/verilog.tcl
	$(TCLSH) char/verilog.tcl $< build/verilog

build/verilog/$(BANK).v: build/lib/$(SLICE)_typ_3p30V_25C.lib char/verilog.tcl
	$(TCLSH) char/verilog.tcl $< build/verilog $(BANK) $(BANK_SLICES)

# one datasheet page per cell, the slice and the bank, from the views above,
# the study and the specification's figures of make spec
PAGES := $(CELLS:%=build/datasheets/%.md) build/datasheets/$(SLICE).md build/datasheets/$(BANK).md
datasheets: $(PAGES) pictures

$(PAGES) &: char/datasheet.tcl char/liberty_reader.tcl tools/tracks.tcl template/hv_template.tcl \
		$(LIBS) $(BANK_LIBS) $(CELLS:%=build/lef/%.lef) build/lef/$(SLICE).lef build/lef/$(BANK).lef \
		char/results/effort.tcl char/results/spec.csv signoff/ebtaper.limits.toml
	$(TCLSH) char/datasheet.tcl build/datasheets $(CELLS) $(SLICE) $(BANK)

# the routed test block and its GDS with our cells merged in
DESIGN := ebtaper_padctl
PLATFORM := $(FLOW_HOME)/platforms/ihp-sg13g2
flow: build/flow/$(DESIGN).gds

build/flow/$(DESIGN).odb: flow/padctl.tcl flow/$(DESIGN).v template/hv_template.tcl \
		$(CELLS:%=build/lef/%.lef) build/lef/$(SITE).lef build/lef/$(BANK).lef \
		$(CORNERS:%=build/lib/ebtaper_%.lib) $(BANK_LIBS)
	@mkdir -p build/flow
	openroad -exit -no_init flow/padctl.tcl > build/flow/padctl.log 2>&1 \
		|| { tail -n 20 build/flow/padctl.log; exit 1; }
	grep -q "^EBTAPER FLOW DONE $(DESIGN)" build/flow/padctl.log

build/flow/$(DESIGN).gds: build/flow/$(DESIGN).odb $(CELLS:%=build/gds/%.gds) build/gds/$(BANK).gds
	python3 $(FLOW_HOME)/util/generate_klayout_tech.py --template $(PLATFORM)/sg13g2.lyt \
		--output build/flow/klayout.lyt --reference-dir build/flow --map-files $(PLATFORM)/sg13g2.map \
		--lef-files $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef $(CELLS:%=build/lef/%.lef) \
		build/lef/$(BANK).lef
	klayout -zz -rd design_name=$(DESIGN) -rd in_def=build/flow/$(DESIGN).def \
		-rd in_files="$(CELLS:%=build/gds/%.gds) build/gds/$(BANK).gds" -rd seal_file= -rd layer_map= \
		-rd out_file=$@ -rd tech_file=build/flow/klayout.lyt -r $(FLOW_HOME)/util/def2stream.py

# the layout pictures of the datasheets, drawn with the kit's layer properties
LYP := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
PICTURES := $(CELLS:%=build/datasheets/%.png) build/datasheets/$(SLICE).png build/datasheets/$(BANK).png
pictures: $(PICTURES)

build/datasheets/%.png: build/gds/%.gds char/datasheet_png.py $(LYP)
	klayout -b -r char/datasheet_png.py -rd gds=$< -rd lyp=$(LYP) -rd out=$@

$(BUILD)/lef/$(SITE).lef: template/hv_template.tcl tools/site_lef.tcl
	@mkdir -p $(dir $@)
	$(TCLSH) tools/site_lef.tcl $@

test: all shuttle-drc
	$(TCLSH) tests/all.tcl -notfile results.test

signoff: all
	signoff run signoff/ebtaper.toml

# tests/results.test reads the report that the sign-off has just written
results: signoff
	$(TCLSH) tests/all.tcl -file results.test

check: test signoff results

# X1 rise and fall at FO4, on the netlists that signoff extracts
balance: all
	$(TCLSH) char/balance.tcl build/balance

# worst drive of each input of the NAND3 and the AOI21 against the
# inverter's, into four inverter inputs; fails beyond 15%
drive: all
	$(TCLSH) char/drive.tcl build/drive

# fan-out study: tau, p_inv, FO4, g and p, and the predriver loads; then
# the slice's taper sizes and schematic from it
sizes: all
	$(TCLSH) char/effort.tcl run build/char char/results/effort.tcl
	$(TCLSH) char/effort.tcl plot build/char char/results
	$(TCLSH) slice/sizing.tcl char/results/effort.tcl slice

# The specification's figures of the slice and the bank for the datasheets
# are committed, because `make` comes before any sign-off and each `signoff
# run` empties its folder first.  A row that misses its limit still has its
# figures, which the sign-off judges, so the exit status of signoff sim is
# only printed; a run that fails leaves no values.csv or no value, which
# spec_results.tcl refuses.
SPEC_BENCHES := taper powerup farbit
spec: all
	for bench in $(SPEC_BENCHES); do \
		rm -f build/signoff/ebtaper.sim.$$bench/spec/values.csv; \
		signoff sim signoff/ebtaper.toml $$bench || echo "signoff sim $$bench exited $$?"; \
	done
	$(TCLSH) char/spec_results.tcl signoff/ebtaper.limits.toml char/results/spec.csv \
		$(foreach bench,$(SPEC_BENCHES),$(bench) build/signoff/ebtaper.sim.$(bench)/spec/values.csv)

# schematic-level runs behind the review cases, one folder each
REVIEW := $(basename $(notdir $(wildcard char/review/*.sp)))
review: $(REVIEW:%=build/review/%.log)

build/review/%.log: char/review/%.sp
	@mkdir -p build/review/$*
	cp $< $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/review/$*/
	cd build/review/$* && ngspice -b $*.sp > ../$*.log 2>&1
	grep -E '^[-a-z_0-9()]+ += ' $@

# the kit's full DRC, density and antenna rules on, on the bank and on the
# bank beside the kit's 1.2 V cells and pads (doc/shuttle.md)
shuttle-drc: build/gds/$(BANK).gds macro/compose.py tools/shuttle_drc.tcl
	$(TCLSH) tools/shuttle_drc.tcl build/shuttle

clean:
	rm -rf $(BUILD)

# refresh the committed views from the build
views: all
	cp $(CELLS:%=build/cdl/%.cdl) build/cdl/$(SLICE).cdl build/cdl/$(BANK).cdl cdl/
	cp $(CELLS:%=build/lef/%.lef) build/lef/$(SLICE).lef build/lef/$(BANK).lef build/lef/$(SITE).lef lef/
	mkdir -p lib verilog
	cp $(LIBS) $(BANK_LIBS) lib/
	cp $(LOGIC:%=build/verilog/%.v) build/verilog/$(SLICE).v build/verilog/$(BANK).v verilog/
	mkdir -p doc/datasheets
	cp $(PAGES) $(PICTURES) doc/datasheets/
	cp build/flow/timing.rpt flow/$(DESIGN)_timing.rpt
	cp build/flow/bank_timing.rpt flow/$(DESIGN)_bank_timing.rpt
