* {{title}}
{{provenance}}
{{models}}
* .options seed sets rndseed while the deck is read, before the draws; set rndseed in .control would come after them
.options seed={{seed}}
.temp {{temperature}}
.option num_threads=1
vbias bias 0 0
{{devices}}
.control
{{osdi}}
echo @seed $rndseed
op
echo @begin
{{prints}}
echo @end
rusage all
quit
.endc
.end
