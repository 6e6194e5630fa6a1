# caetia_ctrl synthesis to sky130_fd_sc_hd (run with yosys -c)
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out $::env(CTRL_OUT)

read_liberty -lib $liberty
read_slang rtl/caetia_ctrl.sv --top caetia_ctrl
hierarchy -check -top caetia_ctrl
synth -top caetia_ctrl -flatten

# no latches
select -assert-none t:\$dlatch t:\$_DLATCH_* t:\$_SR_* t:\$_DLATCHSR_*

# map to kit cells, no power-gating or probe cells
dffunmap
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*
opt_clean -purge

# constants from tie cells, and a buffer wherever a port is driven by another port
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge

select -assert-none t:\$*
check -assert
stat -liberty $liberty

write_verilog -noattr $out.v
write_json $out.json
