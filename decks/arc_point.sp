echo @point {{index}}
{{setup}}alter @vin[pwl] = [ {{ramp}} ]
alter cload = {{load}}
tran {{step}} {{stop}} 0 {{step}}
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
meas tran edge_end{{index}} when v({{output}})={{slew_second}} {{output_edge}}=1
if edge_end{{index}} < {{ramp_end}}
let edge_end{{index}} = {{ramp_end}}
end
let finer_stop = ceil((edge_end{{index}} + slew{{index}}) / finer) * finer
if finer_stop > {{stop}}
let finer_stop = {{stop}}
end
tran $&finer $&finer_stop 0 $&finer
echo @finer {{index}}
meas tran delay{{index}} trig v({{input}}) val={{input_threshold}} {{input_edge}}=1 targ v({{output}}) val={{output_threshold}} {{output_edge}}=1
meas tran slew{{index}} trig v({{output}}) val={{slew_first}} {{output_edge}}=1 targ v({{output}}) val={{slew_second}} {{output_edge}}=1
end
destroy all
