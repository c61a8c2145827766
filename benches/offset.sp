* gailna test-read offset, zero input
.include ../cells/gailna.sp
.include slope.inc
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2
.options method=gear

* SUPPLY AND STATIC PINS
vsup vdd 0 pwl(0 0 1u {vdd})
vband band_drive 0 pwl(0 0 1u {vdd})
rband band_drive band 1k
vmid mid_drive 0 0
rmid mid_drive mid 1k
vtest test_drive 0 pwl(0 0 1u {vdd})
rtest test_drive test 1k

* TERMINATIONS
rsrc rfin 0 50
rload rfout 0 50
xdut rfin rfout pad band mid test vdd 0 gailna
cpad pad 0 10p

.tran 10n 10u uic
.meas tran pad_v avg v(pad) from=9u to=10u
.meas tran detp_v avg v(xdut.det_p) from=9u to=10u
.meas tran detn_v avg v(xdut.det_n) from=9u to=10u
.meas tran pad_mv param='1000*(pad_v-det_k*vdd)'
.meas tran det_mv param='1000*(detp_v-detn_v)'
.save v(pad) v(xdut.det_p) v(xdut.det_n)
.end
