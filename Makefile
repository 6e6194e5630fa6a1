# caetia build
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
# Magic's and signoff's kit set-up read it from the environment
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := caetia_bias caetia_fda caetia_trim_dac caetia_ladder caetia_cmp
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlist ctrl test test-rtl channel layout layout-png twins mirror clean

all: netlist ctrl layout channel

netlist: $(NETLISTS)

# xschem exits 10 even on success, so the netlist itself is the check
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	@rm -f $@
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o ../build/xschem $*.sch >/dev/null 2>&1 || true
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# controller: Yosys to kit cells, then one SPICE subcircuit
CELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

ctrl: build/ctrl/caetia_ctrl.spice

build/ctrl/caetia_ctrl.json: rtl/caetia_ctrl.sv scripts/ctrl_synth.tcl
	@mkdir -p build/ctrl
	CTRL_OUT=build/ctrl/caetia_ctrl PDK_ROOT=$(PDK_ROOT) yosys -q -l build/ctrl/yosys.log -c scripts/ctrl_synth.tcl

build/ctrl/caetia_ctrl.spice: build/ctrl/caetia_ctrl.json scripts/ctrl_spice.py
	python3 scripts/ctrl_spice.py $< $(CELL_SPICE) $@

test-rtl: rtl/caetia_ctrl.sv tests/ctrl/tb_caetia_ctrl.sv
	@mkdir -p build/ctrl
	iverilog -g2012 -o build/ctrl/tb_caetia_ctrl.vvp tests/ctrl/tb_caetia_ctrl.sv rtl/caetia_ctrl.sv
	vvp -n build/ctrl/tb_caetia_ctrl.vvp

# the channel at tt: self-trim, then the pulse
channel: netlist ctrl layout
	signoff sim signoff/caetia.toml channel --corner tt

# caetia_core drawn by one Magic script; every output stays under build/layout
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/caetia_core.gds

build/layout/caetia_core.gds: layout/caetia_core.tcl layout/draw.tcl
	@rm -rf build/layout && mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/caetia_core.tcl </dev/null > build/layout/magic.log 2>&1
	@test -s $@ || { echo "magic wrote no GDS; see build/layout/magic.log"; exit 1; }

# every net of the extracted core against its twin on the other side, within 5%
twins: netlist layout
	signoff extract signoff/caetia_core.toml caetia_core
	python3 scripts/twins.py build/extracted/caetia_core.spice

# Area of each layer drawn on one side only, from the GDS mirrored about the centre of its
# bounding box. The p side's own rows with their link column (the n side's start-up load sits
# in their mirror image) and the input detector are left out, and the crossings within 6 um of
# the axis, where twins change sides, are printed apart.
MIRROR_REGIONS := --region 0 103.2 42.5 134.5 --region 62.5 0.5 78.5 16.5

mirror: layout
	$(PYTHON_EXE) scripts/mirror_check.py build/layout/caetia_core.gds $(MIRROR_REGIONS) --axis-band 6

layout-png: doc/layout_core.png

doc/layout_core.png: build/layout/caetia_core.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@

# unit tests, the RTL test, then the whole sign-off of every configuration in signoff/
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: netlist ctrl layout
	python3 -m pytest -q tests
	$(MAKE) --no-print-directory test-rtl
	$(MAKE) --no-print-directory twins
	$(MAKE) --no-print-directory mirror
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config 2>&1 | tee build/signoff_$$name.log; \
	  [ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	  tail -n 1 build/signoff_$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

# corner crossings: each block's shortest bench once, outside CI, at the corners of crossings/crossings.toml
CROSSING_RUNS := build/crossings
CROSSING_JOBS ?= 2

# scripts/crossings.py lists one signoff sim call a bench and crossing. Its --at values hold each
# crossing's own temperature and supplies, because some rows move a run (startup to 1.56 V, idd to
# 85 C). The pipe ends in tee, so a failing run does not stop the loop and the record lists it.
.PHONY: crossings
crossings: netlist ctrl layout
	rm -rf $(CROSSING_RUNS) && mkdir -p $(CROSSING_RUNS)
	python3 scripts/crossings.py stamp $(CROSSING_RUNS)
	python3 scripts/crossings.py calls > $(CROSSING_RUNS)/calls
	while read -r folder options; do \
	  TIMEFORMAT='%R %U %S'; \
	  { time signoff sim crossings/crossings.toml $$options -j $(CROSSING_JOBS) --out $(CROSSING_RUNS)/$$folder < /dev/null 2>&1 \
	    | tee $(CROSSING_RUNS)/$$folder.log; } 2> $(CROSSING_RUNS)/$$folder.time; \
	done < $(CROSSING_RUNS)/calls
	python3 scripts/crossings.py record $(CROSSING_RUNS) doc/crossings.rst

clean:
	rm -rf build spec

# caetia_ctrl through the kit's stock OpenROAD flow into build/flow, then its three figures
.PHONY: flow
flow:
	bash flow/run.sh build/flow

# trim logic bench and reset test, on the RTL and the synthesised controller, into build/logic
.PHONY: logic
logic: ctrl
	bash benches/logic.sh build/logic

# model parameters at tt from the model bench, for the logic bench and the OTDR study. The header
# names the commit that the run started from. signoff sim's status is not used, because the row on
# the committed file misses whenever the file is out of date; the bench's last figure shows that it ran.
MODEL_RUN := build/model/spec/model/tt
.PHONY: model-params
model-params: netlist ctrl layout
	rm -rf build/model
	@commit=$$(git rev-parse --verify HEAD) || exit 1; \
	changes=$$(git status --porcelain) || exit 1; \
	signoff sim signoff/caetia.toml model --corner tt -j 1 --out build/model; \
	grep -q '^params_change_pct = ' $(MODEL_RUN)/command.log || { echo "the model bench did not finish; see $(MODEL_RUN)"; exit 1; }; \
	{ echo "# Written by make model-params from the model bench at tt, run on commit $$commit."; \
	  if [ -n "$$changes" ]; then \
	    echo "# The tree had uncommitted changes, so no commit holds the design that this file describes:"; \
	    echo "$$changes" | sed 's/^/#   /'; \
	  else echo "# The tree had no uncommitted changes."; fi; \
	  cat $(MODEL_RUN)/caetia.params; } > build/model/caetia_tt.params
	mv build/model/caetia_tt.params model/caetia_tt.params

# OTDR study: a fibre trace through the model at 20k and 800k, and its first 10 us on the transistors at tt
.PHONY: otdr
otdr: netlist ctrl layout
	python3 scripts/otdr.py build/otdr doc/otdr_trace.png

# datasheet table and curves from a finished signoff run of signoff/caetia.toml
DATASHEET_RUN ?= build/signoff/caetia
DATASHEET_LABEL ?= the signoff run in $(DATASHEET_RUN)
.PHONY: datasheet
datasheet:
	python3 scripts/datasheet.py $(DATASHEET_RUN) "$(DATASHEET_LABEL)"

# caetia_core extracted with wire resistance: the spread of each supply and output net at the
# highest-current condition, and the 20k bandwidth at tt, into build/core_rc
.PHONY: core-rc
core-rc: netlist layout
	rm -rf build/core_rc
	signoff sim studies/core_rc.toml core_rc --corner ss_cold_rc_low --at temp=85 -j 1 --out build/core_rc/drops
	signoff sim studies/core_rc.toml core_ac --corner tt -j 1 --out build/core_rc/ac
