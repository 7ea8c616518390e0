* {{title}}
{{provenance}}
{{models}}
{{subckt}}
.temp {{temperature}}
.option reltol=1e-4 num_threads=1
vdrain drain 0 {{drain}}
vgate gate 0 0
vsource source 0 0
vbulk bulk 0 0
xdut drain gate source bulk {{probe}}
.control
{{osdi}}
echo @begin
{{runs}}
echo @end
rusage all
quit
.endc
.end
