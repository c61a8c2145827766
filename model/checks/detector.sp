* gailna model: detector transfer from a tone at rfout
.include model.inc
.options method=trap reltol=1e-6

* SUPPLY AND STATIC PINS
vsup vdd 0 {vdd}
vband band_drive 0 {band_sel*vdd}
rband band_drive band 1k
vtest test_drive 0 {vdd}
rtest test_drive test 1k

* INPUT TERMINATED, TONE DRIVEN INTO RFOUT
rsrc rfin 0 50
vtone emf 0 dc 0 sin(0 {amplitude} {ftone} {tone_on})
rdrive emf rfout 50
rload rfout 0 50
ndut rfin rfout pad band test vdd 0 gailna_fit
cpad pad 0 10p

.control
pre_osdi gailna.osdi
tran $&tmax $&tstop 0 $&tmax
wrdata model_pad.txt v(pad)
wrdata model_rfout.txt v(rfout)
.endc
.save v(pad) v(rfout)
.end
