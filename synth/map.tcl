# yosys -c synth/map.tcl, with DESIGN, TOP, LIBERTY, NETLIST and STAT set
yosys -import

read_verilog $::env(DESIGN)
synth -top $::env(TOP)
# abc's default &nf mapper crashes (status B) on the sky130 library, which has no buffer cell, so
# every library takes the classic mapper
abc -liberty $::env(LIBERTY) -script {+strash;dch;map;topo}
opt_clean
tee -o $::env(STAT) stat -liberty $::env(LIBERTY)
write_verilog -noattr $::env(NETLIST)
