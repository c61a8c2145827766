* gailna model block: two tones stepped through input levels
.include header.spice
.include cells.spice
.include top.spice
.options method=trap

* SUPPLY AND STATIC PINS
vsup vdd 0 {vdd}
vband band_drive 0 {band_sel*vdd}
rband band_drive band 1k
vmid mid_drive 0 0
rmid mid_drive mid 1k
vtest test_drive 0 0
rtest test_drive test 1k

* TONES
* The envelope source gives the EMF amplitude of each tone at each level.
venvelope envelope 0 pwl @envelope@
btone emf 0 v = v(envelope) * (sin(2 * pi * {f1} * time) + sin(2 * pi * {f2} * time))
rsrc emf rfin 50
rload rfout 0 50
xdut rfin rfout pad band mid test vdd 0 gailna
cpad pad 0 10p

.control
tran $&tmax $&tstop 0 $&tmax
wrdata rfout.txt v(rfout)
.endc
.save v(rfout)
.end
