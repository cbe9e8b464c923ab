# Leesteer logic synthesis

yosys -import

set liberty $::env(LOGIC_LIBERTY)
set build $::env(LOGIC_BUILD)
set top [expr {[info exists ::env(LOGIC_TOP)] ? $::env(LOGIC_TOP) : "leesteer_logic"}]

# Read cells and RTL
read_liberty -lib $liberty
read_slang rtl/$top.sv --top $top
hierarchy -check -top $top
synth -top $top -flatten

# Map to kit cells
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
opt_clean -purge

# Report and write
tee -o $build/${top}_stat.txt stat -liberty $liberty
check -assert
write_json $build/${top}_gates.json
write_verilog -noattr $build/${top}_gates.v
