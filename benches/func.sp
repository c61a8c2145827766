* gailna whole circuit from power-up, both bands
.include ../cells/gailna.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2 pin_dbm=-30
.param emf='sqrt(8*50*1e-3*pow(10, pin_dbm/10))'
.param hi_on=4u hi_off='hi_on+60n' lo_on=7u lo_off='lo_on+60n'
.options method=gear trtol=1

* SUPPLY AND STATIC PINS
* Powers up in the high band and moves to the low band at 4.1 us.
vsup vdd 0 pwl(0 0 1u {vdd})
vband band_drive 0 pwl(0 0 4.1u 0 4.101u {vdd})
rband band_drive band 1k
vtest test_drive 0 0
rtest test_drive test 1k

* TWO TONES IN EACH WINDOW
* trtol=1 keeps the time step near 1/30 of a 2 GHz period while a tone is on, and costs nothing outside.
* Each burst is a sine and its own negative delayed by whole periods, so it stops exactly.
vhi1 emf t1 dc 0 sin(0 {emf} 2.0e9 {hi_on})
vhi2 t1 t2 dc 0 sin(0 {-emf} 2.0e9 {hi_off})
vlo1 t2 t3 dc 0 sin(0 {emf} 0.95e9 {hi_on})
vlo2 t3 t4 dc 0 sin(0 {-emf} 0.95e9 {hi_off})
vhi3 t4 t5 dc 0 sin(0 {emf} 2.0e9 {lo_on})
vhi4 t5 t6 dc 0 sin(0 {-emf} 2.0e9 {lo_off})
vlo3 t6 t7 dc 0 sin(0 {emf} 0.95e9 {lo_on})
vlo4 t7 0 dc 0 sin(0 {-emf} 0.95e9 {lo_off})
rsrc emf rfin 50
rload rfout 0 50
xdut rfin rfout pad band test vdd 0 gailna
cpad pad 0 10p

.control
tran 10n 7.07u 0 uic
wrdata rfout.txt v(rfout)
.endc
.save v(rfout)
.end
