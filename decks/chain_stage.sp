let slew{{index}}_{{stage}} = 1
meas tran delay{{index}}_{{stage}} trig v({{input}}) val={{input_threshold}} {{input_edge}}=1 targ v({{output}}) val={{output_threshold}} {{output_edge}}=1
meas tran slew{{index}}_{{stage}} trig v({{output}}) val={{slew_first}} {{output_edge}}=1 targ v({{output}}) val={{slew_second}} {{output_edge}}=1
if slew{{index}}_{{stage}} < sharpest{{index}}
let sharpest{{index}} = slew{{index}}_{{stage}}
end
