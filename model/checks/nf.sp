* gailna model: noise figure at the band centre
.include model.inc

* SUPPLY AND STATIC PINS
vsup vdd 0 {vdd}
vband band_drive 0 {band_sel*vdd}
rband band_drive band 1k
vtest test_drive 0 0
rtest test_drive test 1k

* NOISELESS SOURCE AND LOAD
vsrc emf 0 dc 0 ac 1
rsrc emf rfin 50 noisy=0
rload rfout 0 50 noisy=0
ndut rfin rfout pad band test vdd 0 gailna_fit
cpad pad 0 10p

.control
pre_osdi gailna.osdi
op
ac lin 1 $&fcentre $&fcentre
wrdata model_ac.txt v(rfout)
noise v(rfout) vsrc lin 1 $&fcentre $&fcentre
setplot noise1
wrdata model_noise.txt onoise_spectrum
.endc
.end
