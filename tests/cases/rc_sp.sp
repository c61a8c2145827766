RC network between two 50 ohm ports
v1 in 0 dc 0 ac 1 portnum 1 z0 50
r1 in mid 100
c1 mid 0 1p
r2 mid out 10
v2 out 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
sp lin 26 0.5e9 3e9
wrdata rc_sp.out s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
