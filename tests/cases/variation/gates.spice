* a made-up cell for the gate-source transform: two transistors on one gate, one M line, a parasitic
.subckt nokit_gates A B VDD VSS Y
X0 Y A VSS VSS nokit_nmos w=0.65u l=0.15u
X1 Y A VDD VDD nokit_pmos w=1u l=0.15u
M2 Y B n1 VSS nokit_nmos w=0.65u l=0.15u
C3 Y VSS 0.5f
.ends

* a cell that already has a node of the name a gate source needs
.subckt nokit_taken A VDD VSS Y
X0 Y A g_X0 VSS nokit_nmos w=0.65u l=0.15u
.ends
