* cell, as Magic would extract it, written for tests/test_fold.py
.subckt cell a b g vss
X0 xh_n1 g vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.0p ps=6u w=5u l=0.13u pre_layout=0
X1 vss g xh_n1 vss sg13_lv_nmos ad=0.5p pd=3u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X2 b g n1x vss sg13_lv_nmos ad=0.9p pd=5u as=0.9p ps=5u w=5u l=0.13u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=0.9p pd=5u as=0.9p ps=5u w=5u l=0.13u pre_layout=0
X4 a vss cap_cmim l=5u w=5u
Cw0 a b 1.5e-15
.ends cell
