* made-up mismatch models for the reader of drawn instance parameters, in the sg13g2 form where the
* subckt carries its own switch mm_ok, and in the sky130 form with the global switch nokit_switch
.option scale=1.0u
.param nokit_mm = 4e-3 nokit_dw = 4n nokit_switch = 1
.param nokit_shared = {agauss(0, 1m, 1)}

* width, length, threshold and mobility drawn in both branches
.subckt nokit_full d g s b w=1u l=1u m=1 mm_ok=1 as=0
.if (as <= 1e-50)
n1 d g s b nokit_model w='agauss(w, nokit_dw, (mm_ok != 1 ? 0 : 1))' l='agauss(l, 2n, (mm_ok != 1 ? 0 : 1))'
+ as='w*0.3u' ngcon=2 mult='m'
+ delvto='agauss(0, nokit_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
+ factuo='agauss(1, 5m/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.else
n1 d g s b nokit_model w='agauss(w, nokit_dw, (mm_ok != 1 ? 0 : 1))' l='agauss(l, 2n, (mm_ok != 1 ? 0 : 1))'
+ as='as' ngcon=2 mult='m'
+ delvto='agauss(0, nokit_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
+ factuo='agauss(1, 5m/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.endif
.ends

* the threshold drawn in a local parameter under the global switch, and a global draw on the mobility,
* which is one value for the whole circuit
.subckt nokit_global_switch d g s b mult=1
.param l = 1 w = 1
+ vth_draw = {nokit_mm*nokit_switch*agauss(0,1.0,1)/sqrt(l*w*mult)}
m1 d g s b nokit_model l = {l} w = {w} delvto = {vth_draw*(1+0.1/l)} mulu0 = {1+nokit_shared}
.ends

* a width draw that the switch does not gate
.subckt nokit_ungated d g s b w=1u l=1u m=1 mm_ok=1
n1 d g s b nokit_model w='agauss(w, nokit_dw, 1)'
+ delvto='agauss(0, nokit_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.ends

* branches that draw different parameters
.subckt nokit_uneven d g s b w=1u l=1u m=1 mm_ok=1
.if (mm_ok == 1)
n1 d g s b nokit_model delvto='agauss(0, nokit_mm, (mm_ok != 1 ? 0 : 1))' w='agauss(w, nokit_dw, (mm_ok != 1 ? 0 : 1))'
.else
n1 d g s b nokit_model delvto='agauss(0, nokit_mm, (mm_ok != 1 ? 0 : 1))' w='w'
.endif
.ends

* a model card inside the subckt that draws
.subckt nokit_card d g s b w=1u l=1u m=1 mm_ok=1
.model nokit_inner nmos vth0 = {0.4 + agauss(0, 1m, 1)}
n1 d g s b nokit_inner delvto='agauss(0, nokit_mm, (mm_ok != 1 ? 0 : 1))'
.ends

* nothing drawn
.subckt nokit_plain d g s b w=1u l=1u m=1 mm_ok=1
n1 d g s b nokit_model delvto=0 w='w'
.ends

* the width drawn and the threshold not
.subckt nokit_width d g s b w=1u l=1u m=1 mm_ok=1
n1 d g s b nokit_model delvto=0 w='agauss(w, nokit_dw, (mm_ok != 1 ? 0 : 1))'
.ends
