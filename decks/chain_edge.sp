echo @point {{index}}
alter @vin[pwl] = [ 0 {{from}} {{ramp_start}} {{from}} {{ramp_end}} {{to}} 1 {{to}} ]
tran {{step}} {{stop}} 0 {{step}}
echo @tran {{index}}
let sharpest{{index}} = 1
meas tran delay{{index}} trig v(in) val={{input_threshold}} {{input_edge}}=1 targ v(out) val={{output_threshold}} {{output_edge}}=1
{{stages}}
if sharpest{{index}} < {{sharp_edge}}
let finer = sharpest{{index}} / {{edge_steps}}
if finer < {{least_step}}
let finer = {{least_step}}
end
print finer
tran $&finer {{stop}} 0 $&finer
echo @finer {{index}}
let sharpest{{index}} = 1
meas tran delay{{index}} trig v(in) val={{input_threshold}} {{input_edge}}=1 targ v(out) val={{output_threshold}} {{output_edge}}=1
{{stages}}
end
destroy all
