* {{title}}
{{provenance}}
{{models}}
{{subckts}}
.temp {{temperature}}
.option method=gear reltol=1e-4 num_threads=1
{{supplies}}
{{sides}}
vin in 0 pwl(0 0 1e-9 0 2e-9 0 1 0)
{{stages}}
{{loads}}
.control
{{osdi}}
save {{saved}}
echo @begin
{{edges}}
echo @end
rusage all
quit
.endc
.end
