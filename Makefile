# caetia build
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := caetia_bias caetia_fda caetia_trim_dac caetia_ladder caetia_cmp
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlist ctrl test test-rtl channel clean

all: netlist ctrl channel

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
channel: netlist ctrl
	signoff sim signoff/caetia.toml channel --corner tt

# unit tests, the RTL test, then the whole sign-off
test: netlist ctrl
	python3 -m pytest -q tests
	$(MAKE) --no-print-directory test-rtl
	signoff run signoff/caetia.toml 2>&1 | tee build/signoff.log; status=$${PIPESTATUS[0]}; \
	echo "--- signoff/pending"; cat signoff/pending; \
	tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || exit 1; exit $$status

clean:
	rm -rf build spec
