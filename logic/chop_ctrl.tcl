# chop_ctrl synthesis on the kit's cells

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/logic
if {[info exists ::env(LOGIC_BUILD)]} {
    set out $::env(LOGIC_BUILD)
}
file mkdir $out

# read the kit's cells as black boxes, then the design
read_liberty -lib $liberty
read_slang logic/chop_ctrl.sv
synth -top chop_ctrl -flatten

# map flops, then logic, at the typical corner
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# check and write
check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr $out/chop_ctrl.v
