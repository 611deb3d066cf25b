# Counter mapped to one of our libraries alone. ISOCHRON_SOURCE, ISOCHRON_LIBERTY and ISOCHRON_NETLIST give the paths.

yosys -import

set source $::env(ISOCHRON_SOURCE)
set liberty $::env(ISOCHRON_LIBERTY)
set netlist $::env(ISOCHRON_NETLIST)

read_liberty -lib $liberty
read_verilog $source
synth -top counter -flatten -noabc

# Cell mapping
# dfflibmap ties RESET_B of every sg13g2_dfrbp_1 high. Our libraries hold no tie cell, so there is
# no hilomap and the constant 1'b1 stays in the netlist for OpenSTA to read.
dfflibmap -liberty $liberty
# The default script of abc -liberty less scorr, which only warns that the network is combinational,
# because the flops are library cells by now. synth runs without its own abc for the same reason.
abc -liberty $liberty -script {+strash;&get,-n;&fraig,-x;&put;dc2;dretime;strash;&get,-n;&dch,-f;&nf;&put}
opt_clean -purge

check -assert
stat -liberty $liberty
write_verilog -noattr $netlist
