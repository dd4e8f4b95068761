# Synthesis of the ARITS controller to the kit's sky130_fd_sc_hd cells at the typical Liberty.
# Run from the project root by `make synth` (yosys -c scripts/synth.tcl, with LIB set to the
# Liberty file). The clock gates are explicit kit cells (sky130_fd_sc_hd__dlclkp_1) in the RTL;
# reading the Liberty first makes them black boxes that synthesis keeps.
yosys -import
set lib $::env(LIB)

read_liberty -lib $lib
read_slang rtl/arits_ctrl.sv --top arits_ctrl
hierarchy -check -top arits_ctrl
synth -top arits_ctrl -flatten -nofsm
dfflibmap -liberty $lib
abc -liberty $lib -dont_use *lpflow* -dont_use *probe*
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge
tee -o build/synth/stat.txt stat -liberty $lib
write_verilog -noattr -noexpr build/synth/arits_ctrl.v
