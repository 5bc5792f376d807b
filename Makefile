# Goatrim: build and test entry points.
#   make netlist   xschem leaf schematics -> build/netlist/CELL.spice (subcircuits)
#   make cosim     start-up logic -> build/cosim/goatrim_cosim.so for ngspice d_cosim (Verilator)
#   make sim       the channel bench at tt: calibration, injections and detector pulses
#   make test      the whole check: netlists, library, rtl bench, signoff run, pending list
PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCH := $(wildcard cells/*.sch)
NET := $(patsubst cells/%.sch,build/netlist/%.spice,$(SCH))

.PHONY: all netlist cosim clean
all: netlist cosim

netlist: $(NET)

# One xschem at a time (toolnotes: parallel starts can drop netlists); a missing symbol fails the build.
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x -o build/netlist -N $*.spice \
	  --tcl 'set top_is_subckt 1; set undo_type memory' $< > build/netlist/$*.log 2>&1
	@if grep -q "IS MISSING" $@ || ! grep -q "^.subckt $* " $@; then \
	  echo "netlist of $* is broken:"; cat build/netlist/$*.log; rm -f $@; exit 1; fi

clean:
	rm -rf build

# ---- Start-up logic ----
RTL := rtl/goatrim_ctrl.sv rtl/goatrim_cosim.sv
cosim: build/cosim/goatrim_cosim.so

# vlnggen names the library after the first .v file it is given, so the sources are copied as .v.
build/cosim/goatrim_cosim.so: $(RTL)
	@rm -rf build/cosim && mkdir -p build/cosim
	cp rtl/goatrim_cosim.sv build/cosim/goatrim_cosim.v
	cp rtl/goatrim_ctrl.sv build/cosim/goatrim_ctrl.v
	cd build/cosim && ngspice vlnggen -- -sv --top-module goatrim_cosim goatrim_cosim.v goatrim_ctrl.v > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat build/cosim/vlnggen.log; echo "vlnggen made no library"; exit 1; }

# The rtl bench: the logic against a behavioural comparator (prints failures = N).
.PHONY: rtl-bench
rtl-bench:
	@sh tests/rtl/run.sh

# ---- Entry points of the README ----
.PHONY: sim test pending
# The channel at the typical corner, schematic netlists: calibration, injections and detector pulses.
sim: netlist cosim
	signoff sim signoff/goatrim.toml channel --corner tt --samples 0

pending:
	@echo "== signoff/pending: figures not yet met and parts not yet built =="
	@cat signoff/pending

# The whole check: netlists, the co-simulation library, then signoff over every row; its last line
# is the verdict, and only SIGNOFF PASS is signed off.
test: netlist cosim pending
	signoff run signoff/goatrim.toml -j $(shell nproc)
