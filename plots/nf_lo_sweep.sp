* gailna noise figure sweep, low band
.include ../cells/gailna.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2
.options reltol=1e-4

* SUPPLY AND STATIC PINS
vsup vdd 0 {vdd}
vband band_drive 0 {vdd}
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
set num_threads=1
op
ac lin 41 0.75e9 1.15e9
wrdata ac.txt v(rfout)
noise v(rfout) vsrc lin 41 0.75e9 1.15e9
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
