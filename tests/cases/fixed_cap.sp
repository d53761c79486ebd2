* Input pin that is a plain 2 fF capacitor, output an ideal inverter
.subckt fixed_cap Y A VDD VSS
Cpin A VSS 2f
BY Y VSS V=V(VDD,VSS)-V(A,VSS)
.ends
