# Synthesis of sar_control onto sg13g2_stdcell
yosys -import

set liberty $::env(LIBERTY)
set rtl $::env(RTL)
set out $::env(OUT)

# Read the cells as black boxes, then the design
read_liberty -lib $liberty
read_slang {*}$rtl --top sar_control

# Synthesise and map onto the typical library
hierarchy -top sar_control
synth -top sar_control -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# Tie constants and split the port buses
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
splitnets -ports
opt_clean -purge

check -assert
stat -liberty $liberty
write_json $out
