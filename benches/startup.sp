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
* LD is 9.5 nH, so its series loss is 3.845 ohm and its parallel loss 1761 ohm.
.tran 10n 20u uic
.meas tran vdd_10 find v(vdd) at=10u
.meas tran vdd_20 find v(vdd) at=20u
.meas tran mid_10 find v(xdut.xld.mid) at=10u
.meas tran mid_20 find v(xdut.xld.mid) at=20u
.meas tran d_10 find v(xdut.d) at=10u
.meas tran d_20 find v(xdut.d) at=20u
.meas tran core_ma param='1000*((vdd_20-mid_20)/3.845 + (vdd_20-d_20)/1761)'
.meas tran settle_ratio param='((vdd_10-mid_10)/3.845 + (vdd_10-d_10)/1761)/((vdd_20-mid_20)/3.845 + (vdd_20-d_20)/1761)'

* START-UP BRANCH
* Every start-up current returns to vss through the 0.5/19 um rppd from su_src, so its drop reads that current.
* The resistance follows the corner's sheet resistance, plus 70 ohm at each contact. Its temperature
* coefficient is left out, which moves the reading by under 1.2%.
.meas tran kick_v find v(xdut.xbias.su_src) at=20u
.meas tran kick_ua param='abs(kick_v)/(rsh_rppd*19/0.506 + 140)*1e6'
.save v(vdd) v(xdut.xld.mid) v(xdut.d) v(xdut.xbias.su_src)
.end
