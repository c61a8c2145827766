* gailna test read at 2.0 GHz, high band
.include ../cells/gailna.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2 ftone=2.0e9 pin_dbm=-25
.param emf='sqrt(8*50*1e-3*pow(10, pin_dbm/10))'
* Trapezoidal integration, which does not damp the tone as gear does.
.options method=trap reltol=3e-4

* SUPPLY AND STATIC PINS
* The run starts from the operating point with test at vdd, the state that power-up reaches on the
* tester before its 10 us wait ends (startup and settle). The DC values serve the S21 run at test 0,
* and the transient's operating point takes the time-zero value of the test source.
vsup vdd 0 dc {vdd}
vband band_drive 0 0
rband band_drive band 1k
vmid mid_drive 0 0
rmid mid_drive mid 1k
vtest test_drive 0 dc 0 pwl(0 {vdd} 1 {vdd})
rtest test_drive test 1k

* TONE AT -25 DBM
* The tone runs for 0.7 us, the tester's wait at 10 pF, by which the pad is within 1% of a step
* at every corner (pad_settle). The pad is read without the tone over 0.01 to 0.06 us and with it
* over 0.71 to 0.76 us, and the tone at rfout over the last 20 ns.
.param tone_on=0.06u
vtone emf 0 dc 0 ac 1 sin(0 {emf} {ftone} {tone_on})
rsrc emf rfin 50
rload rfout 0 50
xdut rfin rfout pad band mid test vdd 0 gailna
.param cload=10p
cpad pad 0 {cload}

* STEP
* A fixed step of 30.5 ps, 1/16.4 of the tone's period and no whole fraction of it, from the operating
* point: truncation-error steps with pace sources read the detector average about 0.05 dB lower at
* 2.0 GHz, tt, and cost a quarter of their points again in rejected steps.
.control
op
ac lin 1 2.0e9 2.0e9
wrdata ac.txt v(rfout)
tran 5.37n 0.76u 0 30.5p
wrdata pad.txt v(pad)
wrdata rfout.txt v(rfout)
.endc
.save v(pad) v(rfout)
.end
