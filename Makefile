# guibisar build and test

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := bootstrap cdac plate_driver comparator vref_decap
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := tt_1p20V_27C
comma := ,

.PHONY: all build netlists cosim synth layout convert crossings overrange datasheet test clean

all: convert

build: netlists cosim synth layout

cells/cdac.sch: cells/cdac_gen.py
	$(PYTHON) cells/cdac_gen.py $@

# netlist each leaf through a one-instance parent, so that xschem writes the
# symbol's parameters on the .subckt line
build/xschem/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/xschem/wrap $(HOME)/.xschem
	@printf 'v {xschem version=3.4.8RC file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\nC {%s.sym} 0 0 0 0 {name=x1}\n' $* > build/xschem/wrap/$*.sch
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' \
	  -o build/xschem/wrap build/xschem/wrap/$*.sch
	awk '/^\.subckt $* /{keep=1} keep && !/^\*/{print} /^\.ends/{keep=0}' build/xschem/wrap/$*.spice > $@
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subckt"; rm -f $@; exit 1; }

netlists: $(NETLISTS) build/xschem/cdac_split.spice

# the array with the dummy ring and the VSS plane on ports of their own, RING and
# PLANE, which hold no device, for the cdac bench's split of TOP to VSS
build/xschem/cdac_split.spice: build/xschem/cdac.spice
	sed -e 's/^\.subckt cdac \(.*\)$$/.subckt cdac_split \1 RING PLANE/' $< > $@
	@grep -q '^\.subckt cdac_split .* RING PLANE$$' $@ || { echo "netlist of cdac_split has no subckt"; rm -f $@; exit 1; }

# controller for co-simulation in ngspice
cosim: build/cosim/sar_ctrl

build/cosim/sar_ctrl: rtl/sar_ctrl.sv benches/cosim/sar_ctrl_cosim.sv
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ $^

# controller on the kit's cells, at transistor level
synth: build/synth/sar_ctrl.spice

build/synth/sar_ctrl.v: rtl/sar_ctrl.sv scripts/synth_ctrl.tcl
	@mkdir -p build/synth
	TMPDIR=/tmp yosys -q -c scripts/synth_ctrl.tcl -l build/synth/yosys.log

build/synth/sar_ctrl.spice: build/synth/sar_ctrl.v scripts/verilog_to_spice.py
	$(PYTHON) scripts/verilog_to_spice.py $< $@

# leaf layouts, each drawn by a Magic script of its own
# Magic gets no input, because after an error in the script it would wait for commands.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := $(basename $(notdir $(wildcard layout/*.tcl)))
LAYOUTS := $(addprefix build/layout/,$(addsuffix .gds,$(DRAWN)))

layout: $(LAYOUTS) build/layout/cdac_split.gds

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { echo "layout: $@ not written, see build/layout/$*.log"; exit 1; }
	@grep '^$*:' build/layout/$*.log

# the same array drawn by the same script with the ring and the plane on nets of their own
build/layout/cdac_split.gds: layout/cdac.tcl
	@mkdir -p build/layout
	@rm -f $@
	CDAC_SPLIT=1 magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/cdac_split.log 2>&1
	@test -s $@ || { echo "layout: $@ not written, see build/layout/cdac_split.log"; exit 1; }
	@grep '^cdac_split:.* x ' build/layout/cdac_split.log

# main job: sixteen codes at the typical corner and the transfer curve
convert: build
	signoff sim signoff/guibisar.toml convert --corner $(TYPICAL)
	$(PYTHON) scripts/plot_transfer.py build/signoff/guibisar.sim.convert/spec/convert/$(TYPICAL)/frames.csv build/transfer.png

# crossings outside CI: slow and fast devices hot at low supply, then passives against transistors
CROSSING_BENCHES := sampler cmp_delay cmp_noise cmp_offset convert
CROSSING_JOBS ?= 4

crossings: build
	@rm -rf build/crossings
	signoff sim signoff/guibisar.toml $(CROSSING_BENCHES) --corner ss_1p08V_m20C --at vdd=1.08 --at temp=85 \
	  --samples 0 -j $(CROSSING_JOBS) --out build/crossings/slow_hot
	signoff sim signoff/guibisar.toml $(CROSSING_BENCHES) --corner ff_1p32V_85C --at vdd=1.08 --at temp=85 \
	  --samples 0 -j $(CROSSING_JOBS) --out build/crossings/fast_hot
	signoff sim crossings/passives.toml $(CROSSING_BENCHES) --corner ss_1p08V_m20C_bcs,ff_1p32V_85C_wcs \
	  --samples 0 -j $(CROSSING_JOBS) --out build/crossings/passives
	$(PYTHON) scripts/crossings_table.py build/crossings > build/crossings/table.rst
	@echo "crossings: tables in build/crossings/table.rst"

# datasheet plots: the model at the typical corner and the extracted comparator's delay against its input
# The sweep reaches below the 1 mV of comparator_delay, where the slow corner misses it by design,
# so signoff's status is set aside and the plot script reads every value or fails.
DELAY_INPUTS := 0.03m,0.1m,0.3m,1m,3m,10m

datasheet: build
	signoff sim signoff/guibisar.toml model --corner $(TYPICAL) --out build/datasheet/model
	$(PYTHON) scripts/plot_model.py build/datasheet/model/spec/model/$(TYPICAL) "$(TYPICAL), extracted core" \
	  doc/model_spectrum.png doc/model_linearity.png
	signoff sim signoff/guibisar.toml cmp_delay --corner $(TYPICAL),ss_1p08V_m20C,ff_1p32V_85C --at vdiff=$(DELAY_INPUTS) \
	  -j 3 --out build/datasheet/delay || true
	$(PYTHON) scripts/plot_delay.py build/datasheet/delay/spec/values.csv doc/comparator_delay.png

# over-range inputs on transistors, outside CI: frames 0 to 5 lie at and beyond the full scale
# The frames miss the linearity rows by design, so signoff's status is set aside and the codes are printed.
OVERRANGE := vd0=0.95,vd1=-0.95,vd2=1.0,vd3=-1.0,vd4=0.9,vd5=-0.9
OVERRANGE_RUN := build/overrange/spec/convert/$(TYPICAL)_$(subst =,_,$(subst $(comma),_,$(OVERRANGE)))

overrange: build
	signoff sim signoff/guibisar.toml convert --corner $(TYPICAL) --samples 0 \
	  $(foreach pair,$(subst $(comma), ,$(OVERRANGE)),--at $(pair)) --out build/overrange || true
	cut -d, -f1-5 $(OVERRANGE_RUN)/frames.csv

# tests: measurement code, the layout rules of every drawn leaf, every configuration, then the open items
# Each configuration's run is timed, children included, for the datasheet's CPU table.
test: build
	$(PYTHON) -m pytest -q tests
	@for cell in $(DRAWN); do \
	  $(PYTHON) scripts/check_layout_rules.py build/layout/$$cell.gds $$cell || exit 1; \
	done
	@status=0; for config in $(CONFIGS); do \
	  echo "test: signoff run $$config"; \
	  TIMEFORMAT="test: $$config took %R s of wall time and %U s user plus %S s system CPU"; \
	  time signoff run $$config || status=1; \
	done; \
	echo "test: CPU time of the ngspice runs"; $(PYTHON) scripts/cpu_table.py build/signoff || status=1; \
	echo "test: open items in signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
