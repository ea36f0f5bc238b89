yosys -import

set liberty $::env(LIBERTY)

# READ
read_liberty -lib $liberty
read_slang -D SYNTHESIS $::env(RTL)
hierarchy -check -top harko_cal

# MAP
synth -top harko_cal -flatten
dfflibmap -liberty $liberty -dont_use sg13g2_dfrbp_2
opt -purge
abc -liberty $liberty -dont_use sg13g2_dfrbp_2
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO

# Ports that share a net with another port get a buffer, because a SPICE subcircuit can't short two ports.
opt_clean -purge
insbuf -buf sg13g2_buf_1 A X
check -assert
yosys rename -enumerate

# WRITE
stat -liberty $liberty
write_verilog -noattr -noexpr $::env(NETLIST)
write_json $::env(JSON)
