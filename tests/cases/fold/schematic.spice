* A two-device cell for tests/test_fold.py, written for the test
.subckt half a b g vss
xm1 n1 g vss vss sg13_lv_nmos w=10u l=0.13u ng=2
.ends half
.subckt cell a b g vss
xh a b g vss half
xm2 b g n1x vss sg13_lv_nmos w=5u l=0.13u ng=1
.ends cell
