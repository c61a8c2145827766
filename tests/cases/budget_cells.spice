.subckt amp in out vdd vss
xa out in tail vss sg13_lv_nmos w=5u l=0.13u ng=1
xb vdd in tail vss sg13_lv_nmos w=5u l=0.13u ng=1
xload vdd out vss rppd w=0.5u l=19u
xcap out vss cap_cmim w=10u l=10u
.ends amp
.subckt other a vss
x1 a a vss vss sg13_lv_nmos w=1u l=1u ng=1
.ends other
