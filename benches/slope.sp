* gailna detector transfer, whole amplifier at stepped input levels
.include header.spice
.include cells.spice
.include top.spice
* Trapezoidal integration, which does not damp the tone as gear does.
.options method=trap reltol=3e-4

* SUPPLY AND STATIC PINS
* The run starts from the operating point with test at vdd, as the read benches do.
vsup vdd 0 {vdd}
vband band_drive 0 {band_sel*vdd}
rband band_drive band 1k
vmid mid_drive 0 0
rmid mid_drive mid 1k
vtest test_drive 0 {vdd}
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

* STEP
* The fixed step of the read benches, given for each band by tools/slope.tcl.

.control
set num_threads=1
tran 5.37n $&t3 0 $&tstep
wrdata pad.txt v(pad)
wrdata rfout.txt v(rfout)
.endc
.save v(pad) v(rfout)
.end
