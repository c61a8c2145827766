* gailna model: one tone stepped through input levels
.include model.inc
.options method=trap reltol=1e-6 abstol=1e-15 vntol=1e-12

* SUPPLY AND STATIC PINS
vsup vdd 0 {vdd}
vband band_drive 0 {band_sel*vdd}
rband band_drive band 1k
vtest test_drive 0 0
rtest test_drive test 1k

* TONE
* The envelope source gives the EMF amplitude of each level.
venvelope envelope 0 pwl @envelope@
btone emf 0 v = v(envelope) * sin(2 * pi * {ftone} * time)
rsrc emf rfin 50
rload rfout 0 50
ndut rfin rfout pad band test vdd 0 gailna_fit
cpad pad 0 10p

.control
pre_osdi gailna.osdi
tran $&tmax $&tstop 0 $&tmax
wrdata model_levels.txt v(rfout)
.endc
.save v(rfout)
.end
