* cells of the made-up kit nokit for the characterisation tests with the stand-in ngspice
.subckt nokit_inv A VDD VSS Y
XN Y A VSS VSS nokit_nmos w=1u l=0.15u
XP Y A VDD VDD nokit_pmos w=2u l=0.15u
.ends

* Y = !((A1 | A2) & B1)
.subckt nokit_o21ai A1 A2 B1 VDD VSS Y
XN1 inner A1 VSS VSS nokit_nmos w=1u l=0.15u
XN2 inner A2 VSS VSS nokit_nmos w=1u l=0.15u
XN3 Y B1 inner VSS nokit_nmos w=1u l=0.15u
XP1 Y B1 VDD VDD nokit_pmos w=2u l=0.15u
XP2 stack A1 VDD VDD nokit_pmos w=2u l=0.15u
XP3 Y A2 stack VDD nokit_pmos w=2u l=0.15u
.ends
