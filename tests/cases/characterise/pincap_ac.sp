* {{cell}} input {{input}} small-signal capacitance over a DC sweep of the input at {{corner}}
{{models}}
{{subckt}}
.temp {{temperature}}
.option reltol=1e-4 num_threads=1
{{supplies}}
{{sides}}
vin {{input}} 0 dc 0 ac 1
cload {{output}} 0 {{load}}
xdut {{ports}} {{cell}}
.control
{{osdi}}
echo @begin
{{levels}}
echo @end
quit
.endc
.end
