* gailna model: two tones at one input level
.include model.inc
.options method=trap reltol=1e-6 abstol=1e-15 vntol=1e-12

* SUPPLY AND STATIC PINS
vsup vdd 0 {vdd}
vband band_drive 0 {band_sel*vdd}
rband band_drive band 1k
vtest test_drive 0 0
rtest test_drive test 1k

* TONES
vf1 emf mid dc 0 sin(0 {emf} {f1})
vf2 mid 0 dc 0 sin(0 {emf} {f2})
rsrc emf rfin 50
rload rfout 0 50
ndut rfin rfout pad band test vdd 0 gailna_fit
cpad pad 0 10p

.control
pre_osdi gailna.osdi
tran $&tmax $&tstop 0 $&tmax
wrdata model_tone.txt v(rfout)
.endc
.save v(rfout)
.end
