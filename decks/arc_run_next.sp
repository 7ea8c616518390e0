echo @point {{index}}
{{setup}}alter @vin[pwl] = [ {{ramp}} ]
alter cload = {{load}}
stop when v({{output}}) {{past}} {{slew_second}} when time > {{measured_after}}
if $finer_step_{{point}} > 0
tran $finer_step_{{point}} {{stop}} 0 $finer_step_{{point}}
else
tran {{step}} {{stop}} 0 {{step}}
end
delete all
echo @tran {{index}}
meas tran delay{{index}} trig v({{input}}) val={{input_threshold}} {{input_edge}}=1 targ v({{output}}) val={{output_threshold}} {{output_edge}}=1
meas tran slew{{index}} trig v({{output}}) val={{slew_first}} {{output_edge}}=1 targ v({{output}}) val={{slew_second}} {{output_edge}}=1
destroy all
