* gailna test read at 2.0 GHz, high band
.include ../cells/gailna.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2 ftone=2.0e9 pin_dbm=-25
.param emf='sqrt(8*50*1e-3*pow(10, pin_dbm/10))'
.options method=gear

* SUPPLY AND STATIC PINS
* Test is raised with the part powered, as on the tester.
vsup vdd 0 pwl(0 0 1u {vdd})
vband band_drive 0 0
rband band_drive band 1k
vtest test_drive 0 pwl(0 0 3u 0 3.001u {vdd})
rtest test_drive test 1k

* TONE AT -25 DBM, ON ONCE THE BUFFER HAS SETTLED
vtone emf 0 dc 0 ac 1 sin(0 {emf} {ftone} 5u)
rsrc emf rfin 50
rload rfout 0 50
xdut rfin rfout pad band test vdd 0 gailna
cpad pad 0 10p

.control
op
ac lin 1 2.0e9 2.0e9
wrdata ac.txt v(rfout)
tran 20p 9u 0 uic
wrdata pad.txt v(pad)
wrdata rfout.txt v(rfout)
.endc
.save v(pad) v(rfout)
.end
