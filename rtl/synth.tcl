# Leesteer logic synthesis

yosys -import

set liberty $::env(LOGIC_LIBERTY)
set build $::env(LOGIC_BUILD)

# Read cells and RTL
read_liberty -lib $liberty
read_slang rtl/leesteer_logic.sv --top leesteer_logic
hierarchy -check -top leesteer_logic
synth -top leesteer_logic -flatten

# Map to kit cells
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
opt_clean -purge

# Report and write
tee -o $build/leesteer_logic_stat.txt stat -liberty $liberty
check -assert
write_json $build/leesteer_logic_gates.json
write_verilog -noattr $build/leesteer_logic_gates.v
