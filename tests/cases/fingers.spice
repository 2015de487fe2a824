* two-finger mirror with a split drain, as Magic writes it
.subckt mirror in out tail vss
X0 out in tail vss sg13_lv_nmos ad=0.3p pd=2.6u as=0.2p ps=1.8u w=1u l=0.5u pre_layout=0
X1 tail in out vss sg13_lv_nmos ad=0.25p pd=2.2u as=0.35p ps=2.8u w=1u l=0.5u
+ pre_layout=0
X2 in in tail vss sg13_lv_nmos ad=0.3p pd=2.6u as=0.3p ps=2.6u w=1u l=0.5u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=0.3p pd=2.6u as=9p ps=90u w=1u l=0.5u pre_layout=0
X4 out vss rppd l=10u w=0.5u b=0
C0 out in 1.5f
C1 tail vss 2e-15
.ends mirror
