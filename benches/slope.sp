* gailna detector transfer, whole amplifier at stepped input levels
.include header.spice
.include cells.spice
.include top.spice
* Trapezoidal integration, which does not damp the tone as gear does.
.options method=trap reltol=3e-4

* SUPPLY AND STATIC PINS
* Test is raised with the part powered, as on the tester.
vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vband band_drive 0 dc {band_sel*vdd} pwl(0 0 1u {band_sel*vdd})
rband band_drive band 1k
vmid mid_drive 0 0
rmid mid_drive mid 1k
vtest test_drive 0 pwl(0 0 1.5u 0 1.501u {vdd})
rtest test_drive test 1k

* TONE IN TWO RISING STEPS
* The pedestal is read before the tone starts at t1. Each level then holds until the next step,
* and the pad and the tone at rfout are read at the end of each level.
.param emf1='sqrt(8*50*1e-3*pow(10, pin1/10))'
.param emf2='sqrt(8*50*1e-3*pow(10, pin2/10))'
venvelope envelope 0 pwl(0 0 {t1} 0 {t1+2n} {emf1} {t2} {emf1} {t2+2n} {emf2})
btone emf 0 v=v(envelope)*sin(2*pi*ftone*(time-t1))
rsrc emf rfin 50
rload rfout 0 50
xdut rfin rfout pad band mid test vdd 0 gailna
cpad pad 0 10p

* STEP CONTROL
* As in the read benches: two pace sources in quadrature at 0.55 of the tone hold a step near a
* tenth of its period without locking to its phase.
vpace pace 0 dc 0 sin(0 1 {0.55*ftone} {t1})
rpace pace pace_load 1
cpace pace_load 0 1p
vpaceq paceq 0 dc 0 sin(0 1 {0.55*ftone} {t1} 0 90)
rpaceq paceq paceq_load 1
cpaceq paceq_load 0 1p
* A fine source, gated on over the last 24 ns of each level, shortens the step where the tone is read.
vgate gate 0 pwl(0 0 {t2-24n} 0 {t2-23n} 1 {t2} 1 {t2+1n} 0 {t3-24n} 0 {t3-23n} 1)
bfine fine 0 v=v(gate)*sin(4*pi*ftone*time)
rfine fine fine_load 1
cfine fine_load 0 1p

.control
set num_threads=1
tran 5.37n $&t3 0 uic
wrdata pad.txt v(pad)
wrdata rfout.txt v(rfout)
.endc
.save v(pad) v(rfout)
.end
