* {{title}}
{{provenance}}
{{models}}
{{subckt}}
.temp {{temperature}}
.option method=gear reltol=1e-4 num_threads=1{{options}}
{{supplies}}
{{sources}}
cload {{output}} 0 1f
xdut {{ports}} {{cell}}
.control
{{osdi}}
save {{saved}}
echo @begin
{{points}}
echo @end
rusage all
quit
.endc
.end
