yosys -import
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out [lindex $argv 0]

read_liberty -lib -ignore_miss_func $lib
read_slang rtl/vt_ctrl.sv --top vt_ctrl
hierarchy -check -top vt_ctrl
synth -top vt_ctrl -flatten
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean -purge
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
tee -o $out/vt_ctrl.stat stat -liberty $lib
write_verilog -noattr $out/vt_ctrl.v
write_json $out/vt_ctrl.json
