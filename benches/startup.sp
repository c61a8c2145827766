* gailna bias start-up from a zero state
.include ../cells/gailna.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2 band_sel=1 test_sel=1
.options method=gear

* SUPPLY AND STATIC PINS
vsup vdd 0 pwl(0 0 1u {vdd})
vband band_drive 0 pwl(0 0 1u {band_sel*vdd})
rband band_drive band 1k
vtest test_drive 0 pwl(0 0 1u {test_sel*vdd})
rtest test_drive test 1k

* TERMINATIONS
rsrc rfin 0 50
rload rfout 0 50
xdut rfin rfout pad band test vdd 0 gailna
cpad pad 0 10p

* CORE CURRENT
* LD is 10 nH, so its series loss is 4.047 ohm and its parallel loss 1853 ohm.
.tran 10n 20u uic
.meas tran drop_10 find v(vdd,xdut.xld.mid) at=10u
.meas tran drop_20 find v(vdd,xdut.xld.mid) at=20u
.meas tran coil_20 find v(vdd,xdut.d) at=20u
.meas tran coil_10 find v(vdd,xdut.d) at=10u
.meas tran core_ma param='1000*(drop_20/4.047 + coil_20/1853)'
.meas tran settle_ratio param='(drop_10/4.047 + coil_10/1853)/(drop_20/4.047 + coil_20/1853)'
.save v(vdd) v(xdut.xld.mid) v(xdut.d)
.end
