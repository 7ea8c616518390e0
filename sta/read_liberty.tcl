# read_liberty on the library in LIBERTY, timed inside OpenSTA; make bench-liberty runs it
set start [clock microseconds]
read_liberty $::env(LIBERTY)
set elapsed [expr {([clock microseconds] - $start) / 1000.0}]
puts [format "OpenSTA read_liberty: %s: %.4f ms" $::env(LIBERTY) $elapsed]
