* spacp_lf: passive second-order loop filter

.subckt spacp_lf vctrl vc1 vss

* R, 8 kOhm typical (259.7 Ohm/sq plus 35 Ohm of heads at w = 2u)
XR vctrl vc1 vss rppd w=2u l=61.6u

* C1, 80 pF in ten units of 8.0 pF
XC1_0 vc1 vss cap_cmim w=73u l=73u
XC1_1 vc1 vss cap_cmim w=73u l=73u
XC1_2 vc1 vss cap_cmim w=73u l=73u
XC1_3 vc1 vss cap_cmim w=73u l=73u
XC1_4 vc1 vss cap_cmim w=73u l=73u
XC1_5 vc1 vss cap_cmim w=73u l=73u
XC1_6 vc1 vss cap_cmim w=73u l=73u
XC1_7 vc1 vss cap_cmim w=73u l=73u
XC1_8 vc1 vss cap_cmim w=73u l=73u
XC1_9 vc1 vss cap_cmim w=73u l=73u

* C2, 5 pF
XC2 vctrl vss cap_cmim w=57.7u l=57.7u
.ends spacp_lf
