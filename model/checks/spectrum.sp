* gailna model: spectrum of two tones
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

* The record starts once the tones have settled and holds exactly 2^16 points a step apart, with
* every tone on a bin, so no window is needed.
.control
pre_osdi gailna.osdi
tran $&step $&tstop $&tstart $&step
linearize v(rfout)
set specwindow=none
fft v(rfout)
wrdata model_spectrum.txt mag(v(rfout))
.endc
.save v(rfout)
.end
