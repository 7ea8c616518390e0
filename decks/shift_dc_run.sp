echo @point {{index}}
{{setup}}dc vgate 0 {{gate_end}} {{gate_step}}
echo @tran {{index}}
let log_current = log10(abs(i(vdrain)))
meas dc threshold{{index}} when log_current={{log_current}}
destroy all
