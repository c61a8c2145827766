* gailna S-parameters, high band
.include ../cells/gailna.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2
.options method=gear reltol=1e-4

* SUPPLY AND STATIC PINS
vsup vdd 0 {vdd}
vband band_drive 0 0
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
* Both branches of LD, read from the coil's own elements
let core = i(l.xdut.xld.lcoil) + @r.xdut.xld.rpar[i]
let core_ma = core*1000
print core_ma
sp lin 251 0.5e9 3e9
wrdata sp.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
