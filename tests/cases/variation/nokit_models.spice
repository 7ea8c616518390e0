* made-up mismatch models for the device-sigma tests: each subckt's delvto is read with the global
* parameters of this file
.option scale=1.0u
.param nokit_mm = 4e-3 nokit_switch = 1
.param nokit_other = 2
.param nokit_global_draw = {agauss(0, 1m, 1)}

* a draw in a local parameter, scaled on the device line
.subckt nokit_nfet d g s b mult=1
+
.param l = 1 w = 1
+ vth_draw = {nokit_mm*nokit_switch*agauss(0,1.0,1)/sqrt(l*w*mult)}
m1 d g s b nokit_model l = {l} w = {w} ; the model itself is never simulated
+ delvto = {vth_draw*(1+0.1/l)}
.ends nokit_nfet

* two branches that set delvto differently
.subckt nokit_branches d g s b w=1u l=1u m=1 mm_ok=1
.if (mm_ok == 1)
n1 d g s b nokit_model delvto='agauss(0, nokit_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.else
n1 d g s b nokit_model delvto='agauss(0, 2*nokit_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.endif
.ends

* the same draw in both branches, in the sg13g2 form
.subckt nokit_pmos d g s b w=1u l=1u m=1 mm_ok=1
.if (mm_ok == 1)
n1 d g s b nokit_model delvto='agauss(0, nokit_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.else
n1 d g s b nokit_model delvto='agauss(0, nokit_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.endif
.ends

* a draw in a global parameter only, which is one value for the whole circuit
.subckt nokit_global d g s b
m1 d g s b nokit_model delvto = {nokit_global_draw}
.ends
