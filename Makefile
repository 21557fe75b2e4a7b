# liege-buffer
#   make setup    the Python packages of requirements.txt, again only when that file changes
#   make          build from source, then characterise every bench at tt (signoff sim, extracted blocks)
#   make test     what CI runs: build, pytest, signoff run on each configuration in signoff/ (the class-A
#                 macro's beside the others), pending list
#   make bench B=loop C=ss_cold    one bench at one corner while designing
#   make pz       the loop at tt, poles and zeros fitted to each load's sweep (tools/pz_fit.py), and
#                 ngspice pz on the model's equations of the extracted core (python3 -m model.pz)
#   make loads    the loop over loads at every corner, recorded in doc/loads.md
#   make crossings  each block's short benches at the crossings outside the locked corners (not CI)
#   make ab-rest  the class-AB variant's offset, noise, supply rejection and start-up rows at the five
#                 corners, recorded in doc/ab_rest.md (not CI)
#   make margins  vds - vdsat of the core's sources, cascodes and driver over the input range at every corner
#   make layout   the drawn blocks, build/gds/{core,core_ab,bias,power_down}.gds, from layout/*.py and the
#                 schematics, then the macro that assembles them, build/gds/liege_buffer.gds
#   make lef      the macro's LEF abstract, build/lef/liege_buffer.lef, written by Magic from its GDS
#   make layout-png   doc/core_layout.png, doc/core_ab_layout.png, doc/bias_layout.png,
#                 doc/power_down_layout.png and doc/macro_layout.png from those GDS
#   make curves   the datasheet's curves, doc/*.png, from loop, step and wakeup runs (doc/curves.py)
#   make curves-ab  the class-AB variant's curves into 1 kOhm, doc/ab_*.png (doc/curves.py, not CI)
#   make records  the model's noise spectrum and settling against step size at tt, doc/*.png (not CI)
#   make datasheet RUN="..."   the datasheet's table of rows from the last signoff run's values.csv
#   make flow     the sequencer through the stock OpenROAD flow, routed and timed at the slow and fast corners
SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/liege_buffer.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := loop step follow startup powerdown quiescent offset wakeup noise psrr iref gmid model logic
B ?= loop
C ?= tt
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
LOADS := 20p,25p,30p,35p,40p,45p,50p
MARGIN_LEVELS := 0.3,vdd/2,vdd-1.3
CROSSINGS_CONFIG := crossings/crossings.toml
CROSSINGS = $(shell $(PYTHON) -c 'import tomllib; print(*(c["name"] for c in tomllib.load(open("$(CROSSINGS_CONFIG)", "rb"))["corner"]))')
CROSSING_BENCHES := startup loop follow wakeup powerdown
AB_REST_CONFIG := ab/liege_buffer_ab_rest.toml
AB_REST_BENCHES := offset noise psrr startup
CURVES := build/curves
LOOP_CORNERS := tt ff_cold
WAKEUP_VDD := 3.3

RECORDS := build/records
SETUP := .setup.stamp
TOOLS := signoff ngspice iverilog vvp klayout magic netgen openroad yosys

.PHONY: all setup build rtl layout lef layout-png flow characterise bench pz loads crossings ab-rest margins curves records datasheet pytest signoff test clean

all: build characterise

# pip installs into the Python that runs the project, whatever HOME holds. The tools and the OpenROAD
# flow come with the machine, so they are only checked.
setup: $(SETUP)
$(SETUP): requirements.txt
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "setup: $$tool is not on PATH" >&2; exit 1; }; done
	@test -f "$(FLOW_HOME)/Makefile" || { echo "setup: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2; exit 1; }
	$(PYTHON) -m pip install -q --no-cache-dir --root-user-action=ignore -r requirements.txt
	touch $@

build: rtl layout lef

# The sequencer for d_cosim: Icarus compiles the wrapper and the module to a .vvp that ngspice's ivlng loads.
rtl: $(SETUP) build/rtl/wake_seq_cosim.vvp
build/rtl/wake_seq_cosim.vvp: rtl/wake_seq_cosim.sv rtl/wake_seq.sv | $(SETUP)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s wake_seq_cosim -o $@ rtl/wake_seq.sv rtl/wake_seq_cosim.sv

# The GDS are drawn again on every build: each script takes a second and reads the sizes from the schematics.
layout: $(SETUP)
	$(PYTHON) layout/core.py
	$(PYTHON) layout/core_ab.py
	$(PYTHON) layout/bias.py
	$(PYTHON) layout/power_down.py
	$(PYTHON) layout/liege_buffer.py

# Magic makes a LEF pin of each port label's metal and an obstruction of the rest.
lef: layout
	@mkdir -p build/lef
	CELL=liege_buffer magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/lef.tcl

layout-png: layout
	klayout -zz -rd gds=build/gds/core.gds -rd png=doc/core_layout.png -rd width=900 -r layout/png.py
	klayout -zz -rd gds=build/gds/core_ab.gds -rd png=doc/core_ab_layout.png -rd width=900 -r layout/png.py
	klayout -zz -rd gds=build/gds/bias.gds -rd png=doc/bias_layout.png -rd width=900 -r layout/png.py
	klayout -zz -rd gds=build/gds/power_down.gds -rd png=doc/power_down_layout.png -rd width=700 -r layout/png.py
	klayout -zz -rd gds=build/gds/liege_buffer.gds -rd png=doc/macro_layout.png -rd width=700 -r layout/png.py

# The folder flow/ holds the configuration, so the target is phony; the work goes to build/flow.
flow: $(SETUP)
	flow/run.sh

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
	signoff sim --out build/pz $(CONFIG) model --corner tt | tee build/tt/model.txt
	set -o pipefail; $(PYTHON) -m model.pz build/pz/spec/model/tt | tee build/tt/pz_model.txt

# A missed row makes signoff sim exit 1 here, as it will past the largest load; the table refuses a
# corner with a load missing, which is how a failed run shows.
loads: build
	@mkdir -p build/loads
	@for c in $(CORNERS); do echo "== loop at $$c, cload $(LOADS)"; \
	  signoff sim $(CONFIG) loop --corner $$c --at cload=$(LOADS) > build/loads/$$c.txt; \
	  cp build/signoff/liege_buffer.sim.loop/spec/values.csv build/loads/$$c.csv || exit 1; done
	$(PYTHON) tools/load_table.py $(foreach c,$(CORNERS),$(c)=build/loads/$(c).csv) \
	  --run "make loads at commit $$(git rev-parse --short HEAD) on $$(date -u +%F)" > build/loads/loads.md
	cp build/loads/loads.md doc/loads.md

# One signoff sim a crossing, so that signoff judges each row at each crossing; then the table in doc/crossings.md.
crossings: build
	@mkdir -p build/crossings; status=0; set -o pipefail; for c in $(CROSSINGS); do echo "== $$c"; \
	  signoff sim -j 4 --out build/crossings/$$c $(CROSSINGS_CONFIG) $(CROSSING_BENCHES) --corner $$c \
	  | tee build/crossings/$$c.txt || status=1; done; \
	$(PYTHON) doc/crossings_table.py || status=1; exit $$status

# One signoff sim for every row at its own corners (offset's samples and noise at tt); then the table in
# doc/ab_rest.md, which refuses a run with a figure missing.
ab-rest: build
	@mkdir -p build/ab_rest; status=0; set -o pipefail; \
	signoff sim --out build/ab_rest/sim $(AB_REST_CONFIG) $(AB_REST_BENCHES) | tee build/ab_rest/sim.txt || status=1; \
	$(PYTHON) doc/ab_rest_table.py || status=1; exit $$status

# The bench probes devices by instance name, which only the schematic keeps, so it runs with --schematic
# from margins/margins.toml, outside signoff/.
margins: build
	@set -eo pipefail; mkdir -p build/margins; for c in $(CORNERS); do echo "== margins at $$c"; \
	  signoff sim -j 2 --schematic --out build/margins/$$c margins/margins.toml margins --corner $$c \
	  --at vin=$(MARGIN_LEVELS) > build/margins/$$c.txt; done; \
	$(PYTHON) tools/margin_table.py $(foreach c,$(CORNERS),$(c)=build/margins/$(c).txt) \
	  --run "make margins at commit $$(git rev-parse --short HEAD)" | tee build/margins/margins.md

# Each bench runs into a folder of its own, since signoff sim empties its --out folder first. The loop
# is drawn at tt and at ff_cold, the corner of least phase margin. The wake-up rows run at both supply
# ends, so the curve takes the corner's own 3.3 V with --at.
curves: build
	@set -eo pipefail; mkdir -p $(CURVES); \
	for c in $(LOOP_CORNERS); do echo "== loop at $$c"; \
	  signoff sim -j 2 --out $(CURVES)/loop_$$c $(CONFIG) loop --corner $$c | tee $(CURVES)/loop_$$c.txt; done; \
	echo "== step at tt"; \
	signoff sim -j 2 --out $(CURVES)/step $(CONFIG) step --corner tt | tee $(CURVES)/step.txt; \
	echo "== wakeup at tt, $(WAKEUP_VDD) V"; \
	signoff sim -j 2 --out $(CURVES)/wakeup $(CONFIG) wakeup --corner tt --at vdd=$(WAKEUP_VDD) \
	  | tee $(CURVES)/wakeup.txt; \
	run="make curves at commit $$(git rev-parse --short HEAD)"; \
	for c in $(LOOP_CORNERS); do \
	  $(PYTHON) doc/curves.py --run "$$run" loop $$c $(foreach l,2p 20p,$(l)=$(CURVES)/loop_$$c/spec/loop/$${c}_cload_$(l)); done; \
	$(PYTHON) doc/curves.py --run "$$run" step tt 20p=$(CURVES)/step/spec/step/tt 2p=$(CURVES)/step/spec/step/tt_cload_2p; \
	$(PYTHON) doc/curves.py --run "$$run" wakeup tt 20p=$(CURVES)/wakeup/spec/wakeup/tt_vdd_$(WAKEUP_VDD)

# The class-AB variant drives 1 kOhm: the loop at tt with both loads, the follow sweep at every corner and
# the distortion at tt, each into a folder of its own.
CURVES_AB_CONFIG := signoff/liege_buffer_ab.toml
CURVES_AB_RLOAD := 1k
.PHONY: curves-ab
curves-ab: build
	@set -eo pipefail; mkdir -p $(CURVES); \
	echo "== class-AB loop at tt, $(CURVES_AB_RLOAD)"; \
	signoff sim -j 3 --out $(CURVES)/ab_loop $(CURVES_AB_CONFIG) loop --corner tt --at rload=$(CURVES_AB_RLOAD) \
	  | tee $(CURVES)/ab_loop.txt; \
	echo "== class-AB follow at $(CORNERS), $(CURVES_AB_RLOAD)"; \
	signoff sim -j 3 --out $(CURVES)/ab_follow $(CURVES_AB_CONFIG) follow --corner $$(echo $(CORNERS) | tr ' ' ,) \
	  --at rload=$(CURVES_AB_RLOAD) | tee $(CURVES)/ab_follow.txt; \
	echo "== class-AB thd at tt, 20p || $(CURVES_AB_RLOAD)"; \
	signoff sim -j 3 --out $(CURVES)/ab_thd $(CURVES_AB_CONFIG) thd --corner tt --at cload=20p \
	  --at rload=$(CURVES_AB_RLOAD) | tee $(CURVES)/ab_thd.txt; \
	run="make curves-ab at commit $$(git rev-parse --short HEAD)"; \
	$(PYTHON) doc/curves.py --run "$$run" ab-loop tt \
	  $(foreach l,2p 20p,$(l)=$(CURVES)/ab_loop/spec/loop/tt_cload_$(l)_rload_$(CURVES_AB_RLOAD)); \
	$(PYTHON) doc/curves.py --run "$$run" ab-current \
	  $(foreach c,$(CORNERS),$(c)=$(CURVES)/ab_follow/spec/follow/$(c)_rload_$(CURVES_AB_RLOAD)); \
	$(PYTHON) doc/curves.py --run "$$run" ab-thd tt $(CURVES)/ab_thd/spec/thd/tt_cload_20p_rload_$(CURVES_AB_RLOAD)

# One model run at tt gives the operating point; the model then sweeps noise and step size from it.
records: build
	@set -eo pipefail; mkdir -p $(RECORDS); \
	signoff sim --out $(RECORDS)/sim $(CONFIG) model --corner tt | tee $(RECORDS)/model.txt; \
	$(PYTHON) -m model.records $(RECORDS)/sim/spec/model/tt --out $(RECORDS) \
	  --run "make records at commit $$(git rev-parse --short HEAD)" \
	  --noise-png doc/noise_tt.png --settling-png doc/settling_tt.png

# The table names the run that made build/signoff/*/spec/values.csv, given as RUN.
datasheet: $(SETUP)
	@test -n "$(RUN)" || { echo 'make datasheet: name the run that made the figures, RUN="..."' >&2; exit 2; }
	$(PYTHON) doc/datasheet_table.py --run "$(RUN)" \
	  $(CONFIG)=build/signoff/liege_buffer/spec/values.csv signoff/core.toml=build/signoff/core/spec/values.csv

pytest: $(SETUP)
	$(PYTHON) -m pytest -q tests

# The class-A configuration takes half the time, so it runs beside all the others, which run one after
# another; each configuration's output goes to its own log, printed in order once all have ended.
SIGNOFF_LONG := signoff/liege_buffer.toml
SIGNOFF_LOGS := build/signoff_logs
signoff: build
	@mkdir -p $(SIGNOFF_LOGS); rm -f $(SIGNOFF_LOGS)/*; \
	run() { for c in "$$@"; do log=$(SIGNOFF_LOGS)/$$(basename $$c .toml).txt; start=$$(date +%s); \
	  { echo "== signoff run $$c"; signoff run $$c; } > $$log 2>&1 || echo $$c >> $(SIGNOFF_LOGS)/failed; \
	  echo "== $$c took $$(( $$(date +%s) - start )) s" >> $$log; done; }; \
	run $(SIGNOFF_LONG) & run $(filter-out $(SIGNOFF_LONG),$(CONFIGS)) & wait; \
	for c in $(CONFIGS); do cat $(SIGNOFF_LOGS)/$$(basename $$c .toml).txt; done; \
	echo "== signoff/pending"; cat signoff/pending; test ! -e $(SIGNOFF_LOGS)/failed

test: build pytest signoff

clean:
	rm -rf build
