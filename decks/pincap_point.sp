echo @point {{index}}
alter @vin[pwl] = [ 0 {{from}} {{ramp_start}} {{from}} {{ramp_end}} {{to}} 1 {{to}} ]
alter cload = {{load}}
tran {{step}} {{stop}} 0 {{step}}
echo @tran {{index}}
meas tran charge{{index}} integ i(vin) from=0 to={{stop}}
meas tran final{{index}} find v({{output}}) at={{settled}}
destroy all
