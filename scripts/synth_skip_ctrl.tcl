# Skip-control logic on the kit's cells
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output $::env(SKIP_CTRL_V)

# Read the RTL; the kit's clock gate stays a black box
read_liberty -lib $liberty
read_slang rtl/skip_ctrl.sv
hierarchy -check -top skip_ctrl

# Map as the stock flow's synthesis step does, registers named after their wires
synth -flatten -top skip_ctrl
renames -wire
opt -purge
dfflibmap -liberty $liberty -dont_use sg13g2_dfrbp_2
opt
setundef -zero
abc -liberty $liberty -dont_use sg13g2_lgcp_1 -dont_use sg13g2_slgcp_1 -dont_use sg13g2_sighold -dont_use sg13g2_dfrbp_2
splitnets
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
check -assert -mapped
tee -o [file rootname $output].stat stat -liberty $liberty
write_verilog -noattr -nohex -nodec $output
