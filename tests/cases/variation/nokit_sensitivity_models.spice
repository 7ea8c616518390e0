* made-up mismatch models of the nokit cells for the sensitivity tests, in the sg13g2 form: the
* inner instance carries the draw in its delvto, and the nmos also draws its width, all under mm_ok
.param nokit_mm = 4e-3

.subckt nokit_nmos d g s b w=1u l=1u m=1 mm_ok=1
Nnokit_nmos d g s b nokit_model w='agauss(w, 4n, (mm_ok != 1 ? 0 : 1))'
+ delvto='agauss(0, nokit_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.ends

.subckt nokit_pmos d g s b w=1u l=1u m=1 mm_ok=1
Nnokit_pmos d g s b nokit_model delvto='agauss(0, 0.5*nokit_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.ends
