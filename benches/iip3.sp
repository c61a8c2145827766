* gailna two-tone linearity at 2.0 GHz, high band
.include ../cells/gailna.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2 pin_dbm=-30
.param emf='sqrt(8*50*1e-3*pow(10, pin_dbm/10))'
.options method=gear trtol=1

* SUPPLY AND STATIC PINS
vsup vdd 0 pwl(0 0 1u {vdd})
vband band_drive 0 0
rband band_drive band 1k
vtest test_drive 0 0
rtest test_drive test 1k

* TONES 20 MHZ APART, ON ONCE THE BIAS HAS SETTLED
vf1 emf mid dc 0 sin(0 {emf} 1.99e9 4u)
vf2 mid 0 dc 0 sin(0 {emf} 2.01e9 4u)
rsrc emf rfin 50
rload rfout 0 50
xdut rfin rfout pad band test vdd 0 gailna
cpad pad 0 10p

.control
tran 10n 4.15u 0 uic
wrdata rfout.txt v(rfout)
.endc
.save v(rfout)
.end
