* gailna model block: S-parameters across one band
.include header.spice
.include cells.spice
.include top.spice
.options method=gear

* SUPPLY AND STATIC PINS
vsup vdd 0 {vdd}
vband band_drive 0 {band_sel*vdd}
rband band_drive band 1k
vmid mid_drive 0 0
rmid mid_drive mid 1k
vtest test_drive 0 0
rtest test_drive test 1k

* PORTS
v1 rfin 0 dc 0 ac 1 portnum 1 z0 50
v2 rfout 0 dc 0 ac 0 portnum 2 z0 50
xdut rfin rfout pad band mid test vdd 0 gailna
cpad pad 0 10p

.control
op
sp lin $&points $&fstart $&fstop
wrdata sp.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
