* kw_core, extracted by Magic (a small hand-written case for layout/reduce.py)
.subckt top a b vss
X0 a g vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0
X1 vss g a vss sg13_lv_nmos ad=4p pd=10u as=3p ps=8u w=2u l=0.13u pre_layout=0
X2 a g vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=4u l=0.13u pre_layout=0
X3 a b cap_cmim l=5u w=5u
X4 a b cap_cmim l=5u w=5u
X5 b a cap_cmim l=5u w=5u
X6 a n1 vss rppd l=10u w=0.5u
X7 n1 g vss rppd l=10u w=0.5u
Cw0 a fl 3f
Cw1 fl b 6f
Cw2 fl vss 1f
Cw3 a b 1f
Cw4 b a 0.5f
Rfloat0 fl 0 1e15
.ends top
