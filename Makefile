# thoroughlock build: schematic netlists, the DCO model and the logic for d_cosim

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATICS))
VERILOGA := $(wildcard model/*.va)
OSDI := $(patsubst model/%.va,$(BUILD)/model/%.osdi,$(VERILOGA))

# a netlist that xschem wrote before it failed is not kept
.DELETE_ON_ERROR:

.PHONY: all netlists schematics model logic test check lock-typical tdc-blocks ring-step tdc-shaping clock-crossings clean

all: netlists model logic

netlists: $(NETLISTS)

schematics:
	python3 xschem/gen/dco.py xschem
	python3 xschem/gen/clocks.py xschem
	python3 xschem/gen/tdc.py xschem
	python3 xschem/gen/plane.py xschem
	python3 xschem/gen/tdc_control.py xschem

# a sheet's netlist holds the cells placed in it, so it is made again when one of them changes
placed = $(patsubst %,xschem/%.sch,$(shell sed -n 's/^C {\([a-z0-9_]*\)\.sym}.*/\1/p' $(1) | sort -u))
$(foreach sheet,$(SCHEMATICS),$(eval $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(sheet)): $(call placed,$(sheet))))

# xschem exits 1 with no netlist when HOME has no .xschem folder. It looks for a placed cell's symbol
# in its library path and the working folder, not beside the sheet, so the sheets' folder is added.
$(BUILD)/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o $(dir $@) $<
	@test -s $@
	@! grep -nE '\bnet[0-9]+\b' $@ || (echo "$@: unconnected pin (auto-named net)"; rm -f $@; false)

model: $(OSDI)

$(BUILD)/model/%.osdi: model/%.va
	@mkdir -p $(dir $@)
	openvaf -o $@ $<

VLNGGEN := /usr/local/share/ngspice/scripts/vlnggen
LOGIC_SOURCES := rtl/pll_cosim.sv $(filter-out rtl/pll_cosim.sv,$(wildcard rtl/*.sv))

logic: $(BUILD)/logic/pll_cosim.vvp $(BUILD)/logic/pll_cosim.so

# d_cosim wrapper for Icarus (simulation="ivlng"); the wrapper goes first for its timescale
$(BUILD)/logic/pll_cosim.vvp: $(LOGIC_SOURCES)
	@mkdir -p $(dir $@)
	iverilog -g2012 -s pll_cosim -o $@ $^

# the same for Verilator; vlnggen names its library after a .v source, and there is none
$(BUILD)/logic/pll_cosim.so: $(LOGIC_SOURCES)
	@mkdir -p $(BUILD)/logic/verilator
	cd $(BUILD)/logic/verilator && ngspice -b $(VLNGGEN) -- -Wno-fatal --top-module pll_cosim $(abspath $^) > vlnggen.log
	mv $(BUILD)/logic/verilator/.so $@

test: all
	python3 -m pytest -q tests

# the whole sign-off; its pending list is printed whatever the verdict
check: test
	signoff run signoff/thoroughlock.toml; status=$$?; echo "signoff/pending:"; cat signoff/pending; exit $$status

# both lock runs at tt, the second even when the first fails
lock-typical: all
	signoff sim signoff/thoroughlock.toml loop --corner tt; loop=$$?; \
	signoff sim signoff/thoroughlock.toml cycles --corner tt; cycles=$$?; \
	exit $$((loop || cycles))

# the rebuilt TDC's block benches and its whole-TDC bench at one corner, recorded in doc/design_notes.rst
TDC_CORNER ?= ss_hot
TDC_BENCHES ?= arbiter plane gro tdc_control vernier_tdc

tdc-blocks: all
	status=0; for bench in $(TDC_BENCHES); do \
	  signoff sim benches/vernier.toml $$bench --corner $(TDC_CORNER) || status=1; done; exit $$status

# the ring ratio at the trimmed codes with the trim's 10 ps step against a 1 ps step, at every corner,
# recorded in doc/design_notes.rst
RING_STEP_CORNERS ?= tt ss_hot ff_cold

ring-step: all
	status=0; for corner in $(RING_STEP_CORNERS); do \
	  signoff sim benches/vernier.toml ring_step --corner $$corner -j 1 --out build/so_ring_step_$$corner \
	  || status=1; done; exit $$status

# thirty-one conversions of one interval, each from where the last froze, at tt and ss_hot
tdc-shaping: all
	status=0; for corner in tt ss_hot; do \
	  signoff sim benches/vernier.toml tdc_shaping --corner $$corner --out build/so_shaping_$$corner -j 1 || status=1; \
	done; exit $$status

# the clock path at every crossing of supply and temperature with each process corner, recorded in
# doc/design_notes.rst
CROSSING_CORNERS ?= tt ss_hot ff_cold

clock-crossings: all
	status=0; for corner in $(CROSSING_CORNERS); do \
	  signoff sim signoff/thoroughlock.toml clock_path --corner $$corner --at vdd=1.71,1.89 --at temp=-40,27,125 \
	  -j 2 --out build/so_crossings_$$corner || status=1; done; exit $$status

clean:
	rm -rf $(BUILD)
