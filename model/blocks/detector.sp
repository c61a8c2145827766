* gailna model block: detector transfer from a tone at rfout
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
vtest test_drive 0 {vdd}
rtest test_drive test 1k

* INPUT TERMINATED, TONE DRIVEN INTO RFOUT
* The source and the load are 50 ohm each, so the tank sees its usual port.
rsrc rfin 0 50
vtone emf 0 dc 0 sin(0 {amplitude} {ftone} {tone_on})
rdrive emf rfout 50
rload rfout 0 50
xdut rfin rfout pad band mid test vdd 0 gailna
cpad pad 0 10p

.control
tran $&tmax $&tstop 0 $&tmax
wrdata pad.txt v(pad)
wrdata rfout.txt v(rfout)
.endc
.save v(pad) v(rfout)
.end
