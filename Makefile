# arnica-sense build

SHELL := /bin/bash
PYTHON ?= python3
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
XSCHEM_NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))

.PHONY: all setup xschem netlists cosim layout test macro macro-mismatch crossings plots rules clean \
  ctrl-tb ctrl-tb-build ctrl-reset

all: xschem netlists cosim layout

# Install the system and Python packages that the build and tests use.
setup:
	DEBIAN_FRONTEND=noninteractive apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make g++ patch > /dev/null
	$(PYTHON) -m pip install -q -r requirements.txt

# Run the measurement tests, then the whole sign-off of every configuration.
test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) rules
	signoff run signoff/sense_row.toml | tee build/signoff_sense_row.log; \
	  signoff run signoff/arnica.toml | tee build/signoff.log; \
	  times > build/signoff.cpu; echo "sign-off CPU time, user and system: $$(tail -1 build/signoff.cpu)"
	@tail -1 build/signoff_sense_row.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || { echo "sense-row sign-off failed"; exit 1; }
	@tail -1 build/signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || { echo "sign-off failed"; exit 1; }

# Run the macro testbench at the typical corner.
macro: all
	signoff sim signoff/arnica.toml macro --corner tt

# Run the macro with mismatch on every device, two fixed seeds at two corners (outside CI).
macro-mismatch: all
	signoff sim signoff/arnica.toml macro --corner ss_hot --samples 2
	signoff sim signoff/arnica.toml macro --corner fs_hot --samples 2

# Draw the datasheet's plots from the last sign-off run of the macro.
plots:
	$(PYTHON) doc/plots.py build/signoff/arnica

# Run each block's shortest testbench at the corner crossings (outside CI).
crossings: all
	signoff run crossings/crossings.toml

netlists: build/netlist/sense_row.spice build/netlist/macro_stimulus.spice

xschem: $(XSCHEM_NETLISTS)

# Netlist one leaf cell. xschem reads cells/xschemrc from its working folder, and
# each call runs alone because ten started in one second can exit with no netlist.
build/xschem/%.spice: cells/%.sch cells/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	cd cells && ARNICA_CELLS=$(CURDIR)/cells xschem -n -s -q -x \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build/xschem $*.sch
	@sed -i '/^\.end$$/d' $@
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "missing symbol in $@"; rm -f $@; exit 1; }

cosim: build/arnica_cal.so build/arnica_cal_walk.so build/netlist/calibration_walk.spice

# Build a controller library for d_cosim. vlnggen orders the ports itself and
# the analog netlist names pins by position, so stop on any other order.
COSIM_PORTS := din[9:0] dout_low[20:0] dout_high[20:0]
COSIM_WRAPPER := rtl/arnica_cal_cosim.v

define cosim_library
	@rm -rf build/cosim/$(1) && mkdir -p build/cosim/$(1)
	cd build/cosim/$(1) && ngspice vlnggen -- --top-module arnica_cal_cosim \
	  $(addprefix $(CURDIR)/,$(COSIM_WRAPPER) $(2)) > vlnggen.log 2>&1 \
	  || { tail -20 vlnggen.log; exit 1; }
	@ports=$$(cat build/cosim/$(1)/arnica_cal_cosim_obj_dir/{inputs,outputs}.h \
	  | sed -n 's/^VL_DATA([0-9]*,\([a-z_]*\),\([0-9]*\),\([0-9]*\))/\1[\2:\3]/p' | xargs); \
	  [ "$$ports" = "$(COSIM_PORTS)" ] || { echo "d_cosim ports are '$$ports', the netlist expects '$(COSIM_PORTS)'"; exit 1; }
	cp build/cosim/$(1)/arnica_cal_cosim.so $(3)
endef

build/arnica_cal.so: $(COSIM_WRAPPER) rtl/arnica_cal.sv rtl/sim/sg13g2_lgcp_1.sv
	$(call cosim_library,controller,rtl/arnica_cal.sv rtl/sim/sg13g2_lgcp_1.sv,$@)

build/arnica_cal_walk.so: $(COSIM_WRAPPER) rtl/tests/arnica_cal_walk.sv
	$(call cosim_library,walk,rtl/tests/arnica_cal_walk.sv,$@)

build/netlist/calibration_walk.spice: netlist/make_calibration.py
	@mkdir -p build/netlist
	$(PYTHON) $< '$$ROOT/build/arnica_cal_walk.so' $@ --name calibration

# Run the controller's testbench around the amplifier model (Verilator).
CTRL_RTL := rtl/arnica_cal.sv rtl/sim/sg13g2_lgcp_1.sv
CTRL_TB := build/ctrl_tb/arnica_cal_tb

ctrl-tb: $(CTRL_TB)
	$(CTRL_TB) +verilator+quiet

ctrl-tb-build:
	rm -rf build/ctrl_tb
	$(MAKE) $(CTRL_TB)

$(CTRL_TB): rtl/tests/arnica_cal_tb.sv $(CTRL_RTL)
	@rm -rf build/ctrl_tb && mkdir -p build/ctrl_tb
	verilator --binary --timing --no-sched-zero-delay -j 2 --timescale 1ns/1ps \
	  --top-module arnica_cal_tb -Mdir build/ctrl_tb/obj $^ > build/ctrl_tb/verilator.log 2>&1 \
	  || { tail -20 build/ctrl_tb/verilator.log; exit 1; }
	cp build/ctrl_tb/obj/Varnica_cal_tb $@

# Run the controller's reset test with unknown inputs (Icarus).
ctrl-reset: rtl/tests/arnica_cal_reset.sv $(CTRL_RTL)
	@rm -rf build/ctrl_reset && mkdir -p build/ctrl_reset
	iverilog -g2012 -o build/ctrl_reset/arnica_cal_reset.vvp $^
	vvp -n build/ctrl_reset/arnica_cal_reset.vvp

# The drawn block's schematic: the row and its tile in one file.
build/netlist/sense_row.spice: build/xschem/sense_amp.spice netlist/sense_row.spice
	@mkdir -p build/netlist
	cat $^ > $@

# Draw the sense row: the tile and its eight placements, as .mag and GDS.
MAGIC_SETUP := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/sense_row.gds

build/layout/sense_row.gds: layout/sense_row.tcl
	@mkdir -p build/layout
	echo 'if {[catch {source layout/sense_row.tcl} message]} {puts "layout failed: $$message"; exit 1}; quit -noprompt' \
	  > build/layout/run.tcl
	magic -dnull -noconsole -rcfile $(MAGIC_SETUP) build/layout/run.tcl > build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	@grep '^\(tile\|row\):' build/layout/magic.log
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# Macro testbench inputs, typed out from the schedule that the measurement reads.
build/netlist/macro_stimulus.spice: benches/make_macro_stimulus.py measure/schedule.py
	@mkdir -p build/netlist
	$(PYTHON) $< $@

# Measure LU.b and the wide-metal spacing on the drawn row, and stop on any violation.
ROW_LAYOUT := build/layout/sense_row.gds

rules:
	@[ -n "$(PYTHON_EXE)" ] || { echo "PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	@[ -f $(ROW_LAYOUT) ] || { echo "no $(ROW_LAYOUT): draw the row first"; exit 1; }
	set -o pipefail; $(PYTHON_EXE) layout/check_rules.py $(ROW_LAYOUT) sense_row | tee build/layout/rules.log
	@! grep -q '^[a-z_]*_violations = [1-9]' build/layout/rules.log || { echo "the row breaks a rule"; exit 1; }

clean:
	rm -rf build

# Run one sense amplifier's offset and trim range over 100 mismatch samples at every
# sign-off corner and crossing (outside CI), then write the table of doc/tile_montecarlo.rst.
.PHONY: tile-montecarlo
tile-montecarlo: xschem
	signoff run -j 3 montecarlo/tile.toml | tee build/tile_montecarlo.log; \
	  $(PYTHON) montecarlo/summary.py build/signoff/tile_montecarlo/spec/values.csv --page doc/tile_montecarlo.rst
	@tail -1 build/tile_montecarlo.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || { echo "tile Monte Carlo failed"; exit 1; }
