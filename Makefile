# liege-buffer
#   make          build from source, then characterise every bench at tt (signoff sim, schematic)
#   make test     what CI runs: build, pytest, signoff run on each configuration in signoff/, pending list
#   make bench B=loop C=ss_cold    one bench at one corner while designing
#   make pz       the loop at tt, then poles and zeros fitted to each load's sweep (tools/pz_fit.py)
#   make layout   the drawn core, build/gds/core.gds, from layout/core.py and the core's schematics
#   make layout-png   docs/core_layout.png from that GDS
SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/liege_buffer.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := loop step follow startup powerdown quiescent offset wakeup noise psrr gmid
B ?= loop
C ?= tt

.PHONY: all build rtl layout layout-png characterise bench pz pytest signoff test clean

all: build characterise

build: rtl layout

# The sequencer for d_cosim: Icarus compiles the wrapper and the module to a .vvp that ngspice's ivlng loads.
rtl: build/rtl/wake_seq_cosim.vvp
build/rtl/wake_seq_cosim.vvp: rtl/wake_seq_cosim.sv rtl/wake_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s wake_seq_cosim -o $@ rtl/wake_seq.sv rtl/wake_seq_cosim.sv

# The core's GDS is drawn again on every build: the script takes a second and reads the sizes from the schematics.
layout:
	$(PYTHON) layout/core.py

layout-png: layout
	klayout -zz -rd gds=build/gds/core.gds -rd png=docs/core_layout.png -rd width=900 -r layout/png.py

characterise: build
	@mkdir -p build/tt
	@for b in $(BENCHES); do echo "== $$b at tt"; signoff sim $(CONFIG) $$b --corner tt --samples 0 | tee build/tt/$$b.txt || exit 1; done

bench: build
	signoff sim $(CONFIG) $(B) --corner $(C)

pz: build
	@mkdir -p build/tt
	signoff sim $(CONFIG) loop --corner tt | tee build/tt/loop.txt
	@for f in build/signoff/liege_buffer.sim.loop/spec/loop/tt_cload_*/loop_gain.txt; do \
	  echo "== $$f"; $(PYTHON) tools/pz_fit.py $$f || exit 1; done | tee build/tt/pz.txt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: build pytest signoff

clean:
	rm -rf build
