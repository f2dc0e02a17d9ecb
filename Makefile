# Enscif modulator

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: netlist
netlist: $(NETLISTS)

# Netlist each leaf cell as a subcircuit. Each run gets its own undo store
# because parallel xschem runs otherwise exit 1 with no netlist.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(@D) -N $(@F) $< >/dev/null
	@grep -q '^\.subckt $*\b' $@ || { echo "netlist of $* has no subcircuit" >&2; rm -f $@; exit 1; }

# First integrator as one file for LVS: int1, int1net and ota1
build/int1/int1.spice: spice/int1.spice build/netlist/ota1.spice
	@mkdir -p $(@D)
	{ echo '* int1, int1net and ota1, made by make from spice/int1.spice and xschem/ota1.sch'; \
	  grep -v '^\.end$$' spice/int1.spice | tail -n +2; cat build/netlist/ota1.spice; } > $@

# Draw int1 and bias in Magic, sign them off, and print int1's settling on the
# extraction at tt
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

build/layout/int1.gds: layout/int1.tcl
	@mkdir -p $(@D)
	INT1_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null

# Draw the bias cell. Magic writes rppd without EXTBlock, so KLayout adds it.
build/layout/bias.gds: layout/bias.tcl layout/extblock.py
	@mkdir -p $(@D)
	BIAS_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	klayout -zz -r layout/extblock.py -rd gds=$@

# Magic's extraction of a drawn cell with its parallel fingers merged, for the
# whole-modulator benches. Each finger is a PSP instance of its own there,
# which made those runs 2.7 times slower than on the schematic.
build/extracted/%.reduced.spice: build/layout/%.gds tools/reduce_ext.py
	signoff extract signoff/int1.toml $*
	python3 tools/reduce_ext.py build/extracted/$*.spice $@

build/extracted/int1.reduced.spice: build/int1/int1.spice
build/extracted/bias.reduced.spice: build/netlist/bias.spice

# What the benches of the modulator read besides the leaf netlists
DRAWN := build/extracted/int1.reduced.spice build/extracted/bias.reduced.spice

# Pictures of the layouts for the README
doc/int1_layout.png: build/layout/int1.gds layout/picture.py
	klayout -zz -r layout/picture.py -rd gds=$< -rd png=$@

doc/bias_layout.png: build/layout/bias.gds layout/picture.py
	klayout -zz -r layout/picture.py -rd gds=$< -rd png=$@

.PHONY: layout
layout: netlist build/int1/int1.spice build/layout/int1.gds build/layout/bias.gds \
  doc/int1_layout.png doc/bias_layout.png
	signoff run -j 2 signoff/int1.toml | tee build/int1.signoff.log
	@case "$$(tail -n 1 build/int1.signoff.log)" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) exit 1 ;; esac
	signoff sim signoff/int1.toml settle --corner tt --samples 0 -j 1 --out build/int1_settle_tt \
	  | tee build/int1_settle_tt.log
	@grep -q 'err_pct' build/int1_settle_tt.log || { echo "no settling figure in the run" >&2; exit 1; }

# Whole modulator at one corner or at all of them
CONFIG := signoff/enscif.toml
MODE ?= fast
IN ?= dc:0.25
CORNERS := tt ss_cold ff_hot

mode_value = $(if $(filter fast,$(MODE)),1,$(if $(filter slow,$(MODE)),0,bad))
in_value = $(patsubst dc:%,%,$(IN))

.PHONY: check-args typ corners sine test pytest signoff clean

check-args:
	@if [ "$(mode_value)" = bad ]; then echo "MODE must be fast or slow, not '$(MODE)'" >&2; exit 2; fi
	@if ! python3 -c 'import sys; v = float(sys.argv[1]); sys.exit(not -1 < v < 1)' '$(in_value)' 2>/dev/null \
	  || [ "$(IN)" = "$(in_value)" ]; then \
	  echo "IN must be dc:X with -1 < X < 1 in FS, not '$(IN)'" >&2; exit 2; fi

typ: check-args netlist $(DRAWN)
	@echo "whole modulator, tt, MODE=$(MODE), IN=$(IN)"
	@mkdir -p build
	signoff sim $(CONFIG) mod --corner tt --samples 0 --at mode=$(mode_value) --at xin=$(in_value) \
	  | tee build/typ.log
	@grep -q 'density_fs' build/typ.log || { echo "no bit density in the run" >&2; exit 1; }

corners: check-args netlist $(DRAWN)
	@mkdir -p build && rm -f build/corners.log
	@for corner in $(CORNERS); do \
	  echo "whole modulator, $$corner, MODE=$(MODE), IN=$(IN)"; \
	  signoff sim $(CONFIG) mod --corner $$corner --samples 0 \
	    --at mode=$(mode_value) --at xin=$(in_value) \
	    | tee -a build/corners.log || exit 1; \
	done
	@echo "whole modulator, mismatch samples at tt"
	signoff sim $(CONFIG) mod --corner tt --samples 6 --at mode=$(mode_value) --at xin=$(in_value) \
	  | tee -a build/corners.log
	@echo "misses against the specification's 0.02 FS stand in the lines above"

# Whole modulator with a -6 dBFS coherent tone over 4,096 cycles at tt, fast
# mode, out of CI. It takes about an hour on one thread.
sine: netlist $(DRAWN)
	@mkdir -p build
	@echo "whole modulator, tt, fast mode, -6 dBFS tone in bin 9 of 4096"
	signoff sim extra/sine.toml sine --corner tt --samples 0 --at mode=1 -j 1 --out build/sine \
	  | tee build/sine.log
	@grep -q '^sndr_db' build/sine/spec/sine/*/post.log || { echo "the sine run gave no SNDR" >&2; exit 1; }

# Corner crossings, outside CI: the short benches at the crossing corners of
# crossings/crossings.toml, and the switch sweep at ss_cold. Every bench runs
# even when an earlier one misses a row. The settle row always reads not
# measured here, because it judges the drawn int1. The wake runs take about
# ten minutes each, so WAKE=0 leaves them out.
CROSS_CONFIG := crossings/crossings.toml
CROSS_CORNERS := ss_cold_typ,ff_hot_low,ss_cold_fastrc,ff_hot_slowrc
WAKE ?= 1

.PHONY: crossings

crossings: netlist $(DRAWN)
	@mkdir -p build/crossings
	@missed=""; \
	run() { bench=$$1; runs=$$2; shift 2; \
	  echo "crossings: $$bench $$*"; \
	  signoff sim $(CROSS_CONFIG) $$bench --samples 0 -j 2 --out build/crossings/$$bench "$$@" \
	    | tee build/crossings/$$bench.log || missed="$$missed $$bench"; \
	  logs=$$(grep -l '^[a-z0-9_]* *= ' build/crossings/$$bench/spec/$$bench/*/run.log 2>/dev/null | wc -l); \
	  if [ "$$logs" != "$$runs" ]; then echo "crossings: $$bench gave figures in $$logs of $$runs runs" >&2; exit 1; fi; \
	  grep -H '^[a-z0-9_]* *= ' build/crossings/$$bench/spec/$$bench/*/run.log > build/crossings/$$bench.figures; }; \
	run comp 8 --corner $(CROSS_CORNERS) --at mode=0,1; \
	run loop 8 --corner $(CROSS_CORNERS) --at mode=0,1; \
	run bias 8 --corner $(CROSS_CORNERS) --at mode=0,1; \
	run settle 4 --corner $(CROSS_CORNERS) --at mode=1; \
	run switches 2 --corner ss_cold --at mode=0,1; \
	if [ "$(WAKE)" = 1 ]; then run wake 4 --corner $(CROSS_CORNERS) --at mode=1; \
	else echo "crossings: wake left out (WAKE=0)"; fi; \
	echo "figures of each run stand in build/crossings/BENCH.figures"; \
	if [ -n "$$missed" ]; then echo "crossings: a row is missed or not measured in:$$missed"; exit 1; fi

# Project tests, then sign-off of every configuration
test: netlist build/int1/int1.spice build/layout/int1.gds build/layout/bias.gds $(DRAWN) pytest signoff

pytest:
	python3 -m pytest -q tests

# Run the configurations side by side: the first in view, the others into
# their logs, which are printed once every run has ended.
signoff:
	@set -- $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); \
	for config in "$${@:2}"; do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config, log in build/$$name.signoff.log"; \
	  signoff run $$config > build/$$name.signoff.log 2>&1 & \
	done; \
	echo "signoff run $$1"; \
	signoff run $$1 | tee build/$$(basename $$1 .toml).signoff.log; \
	wait; status=0; \
	for config in "$$@"; do \
	  name=$$(basename $$config .toml); \
	  [ $$config = $$1 ] || { echo "== signoff run $$config"; cat build/$$name.signoff.log; }; \
	  last=$$(tail -n 1 build/$$name.signoff.log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	done; \
	echo "pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build

# Behavioural model
# The block benches measure the model's parameters at tt in the mode given,
# then the model runs its tones, the DC density and the noiseless sine.
.PHONY: spectrum

spectrum: check-args netlist $(DRAWN)
	@mkdir -p build
	@echo "model at tt, MODE=$(MODE), parameters from the block benches"
	signoff sim extra/spectrum.toml spectrum --corner tt --samples 0 --at mode=$(mode_value) -j 1 \
	  --out build/spectrum_$(MODE) | tee build/spectrum_$(MODE).log
	@grep -h -E '^(sndr|hd3)_[a-z0-9_]* = ' build/spectrum_$(MODE)/spec/spectrum/*/command.log \
	  || { echo "the model gave no SNDR" >&2; exit 1; }

# Decimator logic and its flow
# BITS names a bit stream for the logic bench, one 0 or 1 a line; without it
# the model's stream on the plan's parameters is made.
BITS ?=

.PHONY: logic flow

logic:
	@mkdir -p build
	python3 tools/logic_bench.py $(if $(BITS),--bits $(BITS)) --out build/logic | tee build/logic.log
	@grep -qx 'failures = 0' build/logic.log && grep -qx 'unknown_outputs = 0' build/logic.log \
	  || { echo "logic: the bench or the reset test failed" >&2; exit 1; }

flow:
	@mkdir -p build
	SIGNOFF_DIR= bash flow/run.sh | tee build/flow.log
	@awk -F' = ' '/^route_violations = / { v = ($$2 == 0) } \
	  /^(setup|hold)_slack_(slow|fast)_ns = / { n++; if ($$2 < 0) bad = 1 } \
	  END { exit !(v && n == 4 && !bad) }' build/flow.log \
	  || { echo "flow: a routing violation or a negative slack" >&2; exit 1; }

# Datasheet plots from the sign-off run in build/signoff, made outside CI
.PHONY: plots

plots:
	python3 tools/plots.py --signoff build/signoff --out doc
