* extracted-style netlist for the model's capacitor reader
.subckt other a b
X0 a b cap_cmim l=20u w=20u
.ends
.subckt amp_core vdd vss inp fb out vtail vbleed vbp vcp vb2
X1 out e cap_cmim l=13.8u w=13.8u
X2 e out cap_cmim l=13.8u w=13.8u
X3 out f cap_cmim l=13.8u w=13.8u
X4 out out cap_cmim l=13.8u w=13.8u
X5 out v1 cap_cmim l=16u w=16u
X6 v1 vcp vdd vdd sg13_lv_pmos w=6u l=0.5u
Cw0 e out 2.5e-15
Cw1 out e 1.5f
Cw2 f v1 4e-15
.ends
