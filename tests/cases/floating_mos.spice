* kw_core, extracted by Magic (a small hand-written case for layout/floating_mos.py): a follower
* pair with a dummy finger at each end, the left tied to vss, the right with its strips and gate
* joined on a net of their own
.subckt top vdd vss out ref gate
X0 vss vss vss vss sg13_lv_nmos ad=1.14p pd=6.38u as=0 ps=0 w=6u l=0.6u pre_layout=0
X1 vdd gate out vss sg13_lv_nmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=0.6u pre_layout=0
X2 out gate vdd vss sg13_lv_nmos ad=2.04p pd=12.68u as=1.14p ps=6.38u w=6u l=0.6u pre_layout=0
X3 vdd ref ref vdd sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X4 net_560_46_86_37 net_560_46_86_37 net_560_46_86_37 vss sg13_lv_nmos ad=1.14p pd=6.38u as=0 ps=0 w=6u l=0.6u pre_layout=0
X5 out vss cap_cmim l=24.25u w=24.25u
X6 ref n1 vss rppd l=35u w=0.5u
C0 net_560_46_86_37 out 0.14f
C1 out vss 12f
.ends top
