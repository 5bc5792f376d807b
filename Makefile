# Goatrim: build and test entry points.
#   make netlist   xschem leaf schematics -> build/netlist/CELL.spice (subcircuits)
#   make cosim     start-up logic -> build/cosim/goatrim_cosim.so for ngspice d_cosim (Verilator)
#   make layout    the drawn core, Magic Tcl -> build/layout/CELL.gds (and a PNG of each)
#   make sim       the channel bench at tt: calibration, injections and detector pulses
#   make test      the whole check: netlists, library, layouts, unit tests, pending list, then signoff
#                  on every configuration in signoff/ (the channel's last)
#   make offsets-corners   the offsets bench's 256 samples at ss_cold, ss_hot and ff_hot (outside CI)
#   make offsets-overdrive benches/offsets_overdrive.csv, the pulse overdrive per corner from the
#                          latency and offsets benches (outside CI)
#   make histograms        threshold histograms of 256 channels at the four corners, untrimmed and
#                          trimmed (doc/threshold_histograms.png and .csv; outside CI, needs matplotlib)
#   make datasheet-plots   the datasheet's curves from the last `make test` (doc/sh_out_corners.png,
#                          doc/threshold_vs_trim.png, doc/noise_vs_corner.png; outside CI, needs matplotlib)
#   make datasheet         the datasheet's table of rows from the last `make test` (doc/datasheet.md)
#   make crossings         each block's shortest bench at the supply, temperature and passive
#                          crossings that the specification's ranges allow (outside CI)
PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCH := $(wildcard cells/*.sch)
NET := $(patsubst cells/%.sch,build/netlist/%.spice,$(SCH))

.PHONY: all netlist cosim layout layout-png clean
all: netlist cosim layout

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

# ---- The drawn core: one Magic Tcl script a block ----
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
layout: $(LAYOUT)

# Magic exits 0 when a script fails, so the rule checks that the GDS was written.
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout; rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > build/layout/$*.log 2>&1
	@test -f $@ || { cat build/layout/$*.log; echo "layout of $* wrote no GDS"; exit 1; }

# The disc holds rhigh, which Magic writes without the kit's EXTBlock and nSD layers: a post-step adds them.
build/layout/disc.gds: layout/disc.tcl layout/rhigh_layers.py
	@mkdir -p build/layout; rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > build/layout/disc.log 2>&1
	@test -f $@ || { cat build/layout/disc.log; echo "layout of disc wrote no GDS"; exit 1; }
	$${PYTHON_EXE:?PYTHON_EXE must name a python with the klayout module} layout/rhigh_layers.py $@

# Small PNGs of the layouts for the documents (doc/layout_CELL.png; needs $$PYTHON_EXE with klayout).
layout-png: layout
	@for g in $(LAYOUT); do c=$$(basename $$g .gds); \
	  $${PYTHON_EXE:-python3} scripts/plot_layout.py $$g doc/layout_$$c.png || exit 1; done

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

# Start-up logic: its bench, reset test and stock OpenROAD flow (build/logic, build/reset, build/flow)
.PHONY: logic-bench reset-test flow flow-png
logic-bench:
	@sh tests/logic/run.sh
reset-test:
	@sh tests/reset/run.sh
flow:
	@NUM_CORES=2 sh flow/run.sh
# doc/flow_goatrim_ctrl.png from the routed block (after `make flow`)
flow-png: flow
	$${PYTHON_EXE:?PYTHON_EXE must name a python with the klayout module} scripts/plot_layout.py \
	  build/flow/results/ihp-sg13g2/goatrim_ctrl/base/6_final.gds doc/flow_goatrim_ctrl.png --width 600

# ---- Entry points of the README ----
.PHONY: sim test pending pytest offsets-corners offsets-overdrive crossings
# The channel at the typical corner, schematic netlists: calibration, injections and detector pulses.
sim: netlist cosim
	signoff sim signoff/goatrim.toml channel --corner tt --samples 0

pending:
	@echo "== signoff/pending: figures not yet met and parts not yet built =="
	@cat signoff/pending

# Tests of the benches' measurement scripts.
pytest:
	python3 -m pytest -q tests

# The whole check: every configuration in signoff/; each one's last line is its verdict, and only
# SIGNOFF PASS is signed off. The channel's configuration runs last.
CONFIGS := $(filter-out signoff/goatrim.toml,$(wildcard signoff/*.toml))
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS)) signoff/goatrim.toml
test: netlist cosim layout pytest pending
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c =="; signoff run $$c -j $(shell nproc); done

# The offsets bench at the other corners, 256 samples each (the locked rows judge tt only).
offsets-corners: netlist cosim
	@set -e; for c in ss_cold ss_hot ff_hot; do \
	  signoff sim signoff/goatrim.toml offsets --corner $$c --samples 256 -j $(shell nproc) \
	    --out build/offsets/$$c | tail -5; done

# benches/offsets_overdrive.csv (generated, committed): the overdrive d (mV of V1) over the DC trip
# that a pulse needs at trim 0, 16 and 31 at each corner, from the latency bench's pulse thresholds and
# the offsets bench's V1 values (no mismatch); the offsets bench's post turns DC trips into pulse
# thresholds with it. Rerun after a change to the front end, the disc or their layout.
KCORNERS := tt ss_cold ss_hot ff_hot
offsets-overdrive: netlist cosim layout
	@mkdir -p build/offsets_overdrive; set -e; for c in $(KCORNERS); do \
	  signoff sim signoff/goatrim.toml latency --corner $$c -j 1 --out build/offsets_overdrive/lat_$$c > build/offsets_overdrive/lat_$$c.log 2>&1 & \
	  signoff sim signoff/goatrim.toml offsets --corner $$c --samples 0 -j 1 --out build/offsets_overdrive/off_$$c > build/offsets_overdrive/off_$$c.log 2>&1 & \
	  done; wait
	python3 scripts/offsets_overdrive.py benches/offsets_overdrive.csv $(foreach c,$(KCORNERS),$(c)=build/offsets_overdrive/lat_$(c),build/offsets_overdrive/off_$(c))

# Crossings of the specification's ranges beyond its corners, in a scratch configuration that includes
# the channel's (build/crossings.toml, written here): tt, ss and ff at -30 C with 1.2 and 1.32 V and
# typical, bcs and wcs passives, and the crossings of the hot and low-supply sides. Each block's
# shortest bench once a crossing; CROSSINGS and CROSS_BENCHES narrow it.
CROSS_BENCHES := startup noise loop thresh inject
CROSS_COLD := $(foreach p,tt ss ff,$(foreach v,120 132,$(foreach r,typ bcs wcs,$(p)_$(v)_cold_$(r))))
CROSSINGS := $(CROSS_COLD) ff_108_hot_typ ff_132_hot_wcs tt_132_room_typ ss_108_cold_bcs
crossings: netlist cosim layout
	@python3 scripts/crossings_toml.py $(CROSSINGS) > build/crossings.toml
	@set -e; for c in $(CROSSINGS); do \
	  signoff sim build/crossings.toml $(CROSS_BENCHES) --corner $$c -j $(shell nproc) \
	    --out build/crossings/$$c | grep -E '^(row|[a-z_]+ [a-z0-9_]+:)'; done

# ---- Threshold histograms and the datasheet's curves (outside CI; the plots need matplotlib) ----
.PHONY: histograms datasheet-plots datasheet
# doc/threshold_histograms.png and .csv: 256 channels a corner, untrimmed and trimmed (the emulated
# search with each channel's decision noise). ss_cold, ss_hot, ff_hot: the offsets bench's 32 samples,
# fitted with a multivariate normal and drawn to 256; tt: the 256 samples of the last `make test`, or
# 32 fitted when it has none. signoff's exit status is not read here (it is 1 when a row misses, e.g.
# saturation in 32 samples); scripts/histograms.py fails on a missing sample or an unparsed log.
HIST_CORNERS := ss_cold ss_hot ff_hot
HIST_SAMPLES := 32
histograms: netlist cosim layout
	@mkdir -p build/histograms; for c in $(HIST_CORNERS); do \
	  echo "== offsets $$c, $(HIST_SAMPLES) samples"; \
	  signoff sim signoff/goatrim.toml offsets --corner $$c --samples $(HIST_SAMPLES) -j $(shell nproc) \
	    --out build/histograms/$$c > build/histograms/$$c.log 2>&1; grep '^row' build/histograms/$$c.log || true; done
	@tt=build/signoff/goatrim; if [ ! -f $$tt/spec/offsets/tt_sample_256/run.log ]; then tt=build/histograms/tt; \
	  echo "== offsets tt, $(HIST_SAMPLES) samples (the last make test left no 256)"; \
	  signoff sim signoff/goatrim.toml offsets --corner tt --samples $(HIST_SAMPLES) -j $(shell nproc) \
	    --out $$tt > build/histograms/tt.log 2>&1; grep '^row' build/histograms/tt.log || true; fi; \
	python3 scripts/histograms.py --expect $(HIST_SAMPLES) --csv doc/threshold_histograms.csv \
	  --png doc/threshold_histograms.png tt=$$tt $(foreach c,$(HIST_CORNERS),$(c)=build/histograms/$(c))

# doc/sh_out_corners.png, doc/threshold_vs_trim.png, doc/noise_vs_corner.png from the last `make test`
# (its noise and thresh runs at the four corners).
datasheet-plots:
	python3 scripts/plot_datasheet.py build/signoff/goatrim doc

# doc/datasheet.md's table of the specification's rows from the last `make test` (RUN names it)
RUN ?= the last make test
datasheet:
	python3 scripts/datasheet_rows.py build/signoff/goatrim/spec/table.md signoff/goatrim.limits.toml doc/datasheet.md "$(RUN)"
