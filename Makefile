CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONFIG ?= signoff/flutia.toml
BENCH ?= ac
CORNER ?= tt
VDD ?=
TEMP ?=
BLOCK ?= ota_fc
JOBS ?= $(shell nproc)

# iverilog reads TEMP as its temporary folder, so the corner's temperature stays out of the recipes' environment
unexport TEMP VDD

at = $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))

# the specification's ranges: 1.62 to 1.98 V, 0 to 70 C
check_range = @awk -v vdd='$(VDD)' -v temp='$(TEMP)' -v corner='$(CORNER)' 'BEGIN { \
	bad = 0; \
	if (corner !~ /^(tt|ss|ff)(,(tt|ss|ff))*$$/) { print "make: CORNER must be tt, ss or ff, not " corner > "/dev/stderr"; bad = 1 } \
	if (vdd != "" && (vdd !~ /^[0-9.]+$$/ || vdd < 1.62 || vdd > 1.98)) { print "make: VDD must lie from 1.62 to 1.98 V, not " vdd > "/dev/stderr"; bad = 1 } \
	if (temp != "" && (temp !~ /^-?[0-9.]+$$/ || temp < 0 || temp > 70)) { print "make: TEMP must lie from 0 to 70 C, not " temp > "/dev/stderr"; bad = 1 } \
	exit bad }'

.PHONY: all setup rtl gdc_core sim wake block crossings test check layout drc lvs pex model seq datasheet clean

all: rtl layout build/model/flutia.osdi

# debian packages that the datasheet uses; the eda tools and the kit come with the machine
setup:
	@missing=""; \
	command -v tclsh >/dev/null || missing="$$missing tcl"; \
	command -v git >/dev/null || missing="$$missing git"; \
	command -v magick >/dev/null || missing="$$missing imagemagick"; \
	[ -f /usr/share/fonts/truetype/dejavu/DejaVuSans.ttf ] || missing="$$missing fonts-dejavu-core"; \
	if [ -n "$$missing" ]; then apt-get update && apt-get install -y $$missing || exit 1; fi; \
	for tool in ngspice iverilog vvp openvaf magic netgen klayout yosys openroad signoff; do \
	    command -v $$tool >/dev/null || { echo "setup: $$tool is missing; it is no Debian package of this project and must come with the machine" >&2; exit 1; }; \
	done; \
	[ -f "$${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice" ] || { echo "setup: the sky130A kit is missing under $${PDK_ROOT:-/opt/pdk}" >&2; exit 1; }; \
	[ -f "$${FLOW_HOME:-}/Makefile" ] || { echo "setup: the OpenROAD flow scripts are missing under FLOW_HOME ($${FLOW_HOME:-unset})" >&2; exit 1; }

rtl: build/rtl/flutia_seq.vvp

build/rtl/flutia_seq.vvp: rtl/flutia_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# the committed array netlist must equal what its generator writes
gdc_core:
	tclsh scripts/gen_gdc_core.tcl

sim: rtl layout
	$(check_range)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) $(at)

wake: rtl layout
	$(check_range)
	signoff sim $(CONFIG) wake --corner $(CORNER) $(at)

# block benches are [[bench]] entries that no row uses, so signoff run skips them
block: rtl layout
	$(check_range)
	signoff sim $(CONFIG) block_$(BLOCK) --corner $(CORNER) $(at) --out build/blocks/$(BLOCK)

# each block bench at the crossings of the ranges that the sign-off corners leave out
CROSSINGS := ss_hot,ff_cold,ff_low_hot,tt_passives_high,tt_passives_low
CROSSING_BENCHES ?= block_bias block_por block_ota_fc block_ota_miller block_ota_att block_attenuator ac noise dcop
crossings: rtl layout
	@status=0; for bench in $(CROSSING_BENCHES); do \
	    signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings/$$bench || status=1; \
	done; exit $$status

test:
	tclsh tests/all.tcl

check: rtl layout test
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config -j $(JOBS) || exit 1; \
	done

# g_dc's core, drawn and checked in magic and netgen
layout: build/layout/gdc_core.mag

build/layout/gdc_core.mag: layout/gdc_core.tcl layout/run.tcl
	tclsh layout/run.tcl draw

drc lvs pex: build/layout/gdc_core.mag
	tclsh layout/run.tcl $@

# the channel's verilog-a model, then its bench at each corner: block runs, fit and the long records
model: rtl layout build/model/flutia.osdi
	signoff sim $(CONFIG) model --corner tt,ss,ff -j $(JOBS) --out build/model/bench

build/model/flutia.osdi: model/flutia.va
	mkdir -p build/model
	openvaf $< -o $@

# the sequencer's testbench and reset test, then its stock OpenROAD flow
seq: rtl layout
	signoff sim $(CONFIG) seq --corner tt --out build/seq/bench
	signoff sim $(CONFIG) flow --corner tt --out build/flow/sim

# the datasheet reads the channel's whole sign-off run, and starts one if there is none
DATASHEET_RUN := build/signoff/flutia

datasheet: rtl layout
	@test -f $(DATASHEET_RUN)/report.json || signoff run signoff/flutia.toml -j $(JOBS)
	tclsh scripts/plot.tcl $(DATASHEET_RUN) doc
	tclsh scripts/datasheet.tcl $(DATASHEET_RUN) doc/datasheet.rst

clean:
	rm -rf build
