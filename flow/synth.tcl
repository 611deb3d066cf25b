# Counter mapped to kit cells. ISOCHRON_SOURCE, ISOCHRON_LIBERTY and ISOCHRON_NETLIST give the paths.

yosys -import

set source $::env(ISOCHRON_SOURCE)
set liberty $::env(ISOCHRON_LIBERTY)
set netlist $::env(ISOCHRON_NETLIST)

# The cells are read as black boxes so that check knows their pin directions.
read_liberty -lib $liberty
read_verilog $source
synth -top counter -flatten

# Cell mapping
# Every flop of the kit has an asynchronous reset, so dfflibmap ties RESET_B high. One tie cell
# drives all of them, as hilomap -singleton gives, and no constant is left in the netlist.
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

check -assert
stat -liberty $liberty
write_verilog -noattr $netlist
