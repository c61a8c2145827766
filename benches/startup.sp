* gailna bias start-up from a zero state
.include ../cells/gailna.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2 band_sel=1 mid_sel=0 test_sel=1
.options method=gear

* SUPPLY AND STATIC PINS
vsup vdd 0 pwl(0 0 1u {vdd})
vband band_drive 0 pwl(0 0 1u {band_sel*vdd})
rband band_drive band 1k
vmid mid_drive 0 pwl(0 0 1u {mid_sel*vdd})
rmid mid_drive mid 1k
vtest test_drive 0 pwl(0 0 1u {test_sel*vdd})
rtest test_drive test 1k

* TERMINATIONS
rsrc rfin 0 50
rload rfout 0 50
xdut rfin rfout pad band mid test vdd 0 gailna
cpad pad 0 10p

* CORE CURRENT
* Both branches of LD, read from the coil's own elements
.tran 10n 20u uic
.meas tran coil_10 find i(l.xdut.xld.lcoil) at=10u
.meas tran coil_20 find i(l.xdut.xld.lcoil) at=20u
.meas tran rpar_10 find @r.xdut.xld.rpar[i] at=10u
.meas tran rpar_20 find @r.xdut.xld.rpar[i] at=20u
.meas tran core_ma param='1000*(coil_20 + rpar_20)'
.meas tran settle_ratio param='(coil_10 + rpar_10)/(coil_20 + rpar_20)'

* START-UP BRANCH
* Every start-up current returns to vss through the 0.5/19 um rppd from su_src, so its drop reads that current.
* The resistance follows the corner's sheet resistance, plus 70 ohm at each contact. Its temperature
* coefficient is left out, which moves the reading by under 1.2%.
.meas tran kick_v find v(xdut.xbias.su_src) at=20u
.meas tran kick_ua param='abs(kick_v)/(rsh_rppd*19/0.506 + 140)*1e6'
.save i(l.xdut.xld.lcoil) @r.xdut.xld.rpar[i] v(xdut.xbias.su_src)
.end
