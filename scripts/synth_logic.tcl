# Synthesis of the logic onto sg13g2_stdcell
yosys -import

set liberty $::env(LIBERTY)
set rtl $::env(RTL)
set out $::env(OUT)
set top [expr {[info exists ::env(TOP)] ? $::env(TOP) : "sar_control"}]

# Read the cells as black boxes, then the design
read_liberty -lib $liberty
read_slang {*}$rtl --top $top

# Synthesise and map onto the typical library
hierarchy -top $top
synth -top $top -flatten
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
