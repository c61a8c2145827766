* gailna test read at 0.95 GHz, low band
.include ../cells/gailna.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2 ftone=0.95e9 pin_dbm=-25
.param emf='sqrt(8*50*1e-3*pow(10, pin_dbm/10))'
* Trapezoidal integration, which does not damp the tone as gear does.
.options method=trap reltol=3e-4

* SUPPLY AND STATIC PINS
* Test and band follow the supply from power-up, as on the tester. The DC values serve the S21 run at test 0.
vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vband band_drive 0 dc {vdd} pwl(0 0 1u {vdd})
rband band_drive band 1k
vmid mid_drive 0 0
rmid mid_drive mid 1k
vtest test_drive 0 dc 0 pwl(0 0 1u {vdd})
rtest test_drive test 1k

* TONE AT -25 DBM, 10 US AFTER VDD REACHES ITS VALUE
* The tone runs for 0.7 us, the tester's wait at 10 pF, by which the pad is within 1% of a step
* at every corner (pad_settle). The pad is read without the tone over 10.95 to 11 us and with it
* over 11.65 to 11.7 us, and the tone at rfout over the last 20 ns.
.param tone_on=11u
vtone emf 0 dc 0 ac 1 sin(0 {emf} {ftone} {tone_on})
rsrc emf rfin 50
rload rfout 0 50
xdut rfin rfout pad band mid test vdd 0 gailna
.param cload=10p
cpad pad 0 {cload}

* STEP CONTROL
* Two pace sources in quadrature at 0.55 of the tone hold a near-uniform step of about a tenth
* of its period without locking to its phase, which would bias the detector average. The fine
* source shortens the step over the last 20 ns, where the tone at rfout is read.
vpace pace 0 dc 0 sin(0 1 {0.55*ftone} {tone_on})
rpace pace pace_load 1
cpace pace_load 0 1p
vpaceq paceq 0 dc 0 sin(0 1 {0.55*ftone} {tone_on} 0 90)
rpaceq paceq paceq_load 1
cpaceq paceq_load 0 1p
vfine fine 0 dc 0 sin(0 1 {2*ftone} {tone_on+0.68u})
rfine fine fine_load 1
cfine fine_load 0 1p

.control
op
ac lin 1 0.95e9 0.95e9
wrdata ac.txt v(rfout)
tran 5.37n 11.7u 0 uic
wrdata pad.txt v(pad)
wrdata rfout.txt v(rfout)
.endc
.save v(pad) v(rfout)
.end
