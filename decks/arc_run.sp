echo @point {{index}}
{{setup}}alter @vin[pwl] = [ {{ramp}} ]
alter cload = {{load}}
stop when v({{output}}) {{past}} {{slew_second}} when time > {{measured_after}}
tran {{step}} {{stop}} 0 {{step}}
delete all
echo @tran {{index}}
let slew{{index}} = 1
meas tran delay{{index}} trig v({{input}}) val={{input_threshold}} {{input_edge}}=1 targ v({{output}}) val={{output_threshold}} {{output_edge}}=1
meas tran slew{{index}} trig v({{output}}) val={{slew_first}} {{output_edge}}=1 targ v({{output}}) val={{slew_second}} {{output_edge}}=1
if slew{{index}} < {{sharp_edge}}
let finer = slew{{index}} / {{edge_steps}}
if finer < {{least_step}}
let finer = {{least_step}}
end
print finer
stop when v({{output}}) {{past}} {{slew_second}} when time > {{measured_after}}
tran $&finer {{stop}} 0 $&finer
delete all
echo @finer {{index}}
meas tran delay{{index}} trig v({{input}}) val={{input_threshold}} {{input_edge}}=1 targ v({{output}}) val={{output_threshold}} {{output_edge}}=1
meas tran slew{{index}} trig v({{output}}) val={{slew_first}} {{output_edge}}=1 targ v({{output}}) val={{slew_second}} {{output_edge}}=1
end
destroy all
