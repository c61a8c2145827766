* gailna model block: noise figure at the band centre
.include header.spice
.include cells.spice
.include top.spice

* SUPPLY AND STATIC PINS
vsup vdd 0 {vdd}
vband band_drive 0 {band_sel*vdd}
rband band_drive band 1k
vmid mid_drive 0 0
rmid mid_drive mid 1k
vtest test_drive 0 0
rtest test_drive test 1k

* NOISELESS SOURCE AND LOAD
* The 290 K source term is added when the figure is computed, as in the nf benches.
vsrc emf 0 dc 0 ac 1
rsrc emf rfin 50 noisy=0
rload rfout 0 50 noisy=0
xdut rfin rfout pad band mid test vdd 0 gailna
cpad pad 0 10p

.control
op
ac lin 1 $&fcentre $&fcentre
wrdata ac.txt v(rfout)
noise v(rfout) vsrc lin 1 $&fcentre $&fcentre
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
