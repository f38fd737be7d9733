# ============================================================================
# synth.tcl  synthesis of pfm_ctrl onto sky130_fd_sc_hd
# ============================================================================
yosys -import

set lib $::env(LIB)
set out $::env(OUT)

read_liberty -lib $lib
read_slang rtl/pfm_ctrl.sv --top pfm_ctrl
hierarchy -check -top pfm_ctrl

synth -top pfm_ctrl -flatten
dfflibmap -liberty $lib -dont_use *lpflow*
abc -liberty $lib -dont_use *lpflow* -dont_use *probe*
opt_clean -purge
setundef -zero
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge
check -assert
stat -liberty $lib

write_verilog -noattr -noexpr -nohex -nodec $out
