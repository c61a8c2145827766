* gailna whole circuit from power-up, band switched both ways
.include ../cells/gailna.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2 pin_dbm=-30
.param emf='sqrt(8*50*1e-3*pow(10, pin_dbm/10))'
.param burst=60n
.param up_on=8u to_lo=8.1u lo_on=13.1u to_hi=13.2u back_on=18.2u
.options method=trap

* SUPPLY AND STATIC PINS
* Powers up in the high band, goes to the low band and comes back.
* The core current comes within 1% of its final value 4.1 us after the end of the ramp,
* 3.6 us after a change to the low band and 3.6 us after a change back (worst of the four
* corners, schematic). Each burst starts at least 1.4 times that late.
vsup vdd 0 pwl(0 0 1u {vdd})
vband band_drive 0 pwl(0 0 {to_lo} 0 {to_lo+1n} {vdd} {to_hi} {vdd} {to_hi+1n} 0)
rband band_drive band 1k
vmid mid_drive 0 0
rmid mid_drive mid 1k
vtest test_drive 0 0
rtest test_drive test 1k

* ONE BURST AFTER EACH EVENT
* Trapezoidal integration does not damp a tone, so the truncation-error step (about 1/21 of a
* 2 GHz period while a tone is on) reads the burst gain as gear did on a step near 1/60, at 40% of its CPU time.
* Each burst is a sine and its own negative delayed by whole periods, so it stops exactly.
vup1 emf t1 dc 0 sin(0 {emf} 2.0e9 {up_on})
vup2 t1 t2 dc 0 sin(0 {-emf} 2.0e9 {up_on+burst})
vlo1 t2 t3 dc 0 sin(0 {emf} 0.95e9 {lo_on})
vlo2 t3 t4 dc 0 sin(0 {-emf} 0.95e9 {lo_on+burst})
vback1 t4 t5 dc 0 sin(0 {emf} 2.0e9 {back_on})
vback2 t5 0 dc 0 sin(0 {-emf} 2.0e9 {back_on+burst})
rsrc emf rfin 50
rload rfout 0 50
xdut rfin rfout pad band mid test vdd 0 gailna
cpad pad 0 10p

* CORE CURRENT AT EACH BURST
* Both branches of LD are read from the coil's own elements, so a change of its value needs no edit here.
.csparam up_on={up_on} lo_on={lo_on} back_on={back_on}

.control
tran 10n 18.27u 0 uic
wrdata rfout.txt v(rfout)
let core = 1000*(i(l.xdut.xld.lcoil) + @r.xdut.xld.rpar[i])
meas tran core_up_ma find core at=$&up_on
meas tran core_lo_ma find core at=$&lo_on
meas tran core_back_ma find core at=$&back_on
let core_up_ratio = core_up_ma/core_back_ma
print core_up_ratio
.endc
.save v(rfout) i(l.xdut.xld.lcoil) @r.xdut.xld.rpar[i]
.end
