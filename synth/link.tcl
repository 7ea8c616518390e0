# sta -no_init -no_splash -exit synth/link.tcl, with LIBERTY, NETLIST and TOP set
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design $::env(TOP)
puts "linked $::env(TOP)"
