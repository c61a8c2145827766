detector transfer through the test buffer
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/lna_bias.sp
.include ../cells/lna_det.sp
.include ../cells/lna_buf.sp
.param vdd=1.2
.param freq=2e9 amp=0.07
.param tone_on=4u settle=1.5u read=20n
.param tstop={tone_on+settle}

* SUPPLY AND STATIC PINS
vsup vdd 0 pwl(0 0 1u {vdd})
rband vdd band 1k
rtest vdd test 1k

* BLOCKS
xbias band test vbias vcas band_lo band_hi test_on ibias_det ibias_buf vdd 0 lna_bias
xdet rfout ibias_det det_p det_n vdd 0 lna_det
xbuf det_p det_n pad pad ibias_buf test_on vdd 0 lna_buf
cpad pad 0 10p

* RF SOURCE
vrf rf_source 0 dc 0 sin(0 {amp} {freq} {tone_on})
rsource rf_source rfout 25

* STEP CONTROL
* Two pace sources in quadrature hold a near-uniform step of about a tenth of the tone
* period once the tone is on. At 0.55 of the tone the step pattern does not lock to the
* RF phase, which would bias the detector average. The fine source shortens the step in
* the read window for the peak reading.
vpace pace 0 dc 0 sin(0 1 {0.55*freq} {tone_on})
rpace pace pace_load 1
cpace pace_load 0 1p
vpaceq paceq 0 dc 0 sin(0 1 {0.55*freq} {tone_on} 0 90)
rpaceq paceq paceq_load 1
cpaceq paceq_load 0 1p
vfine fine 0 dc 0 sin(0 1 {8*freq} {tstop-read})
rfine fine fine_load 1
cfine fine_load 0 1p

* Trapezoidal integration, which does not damp the tone as gear does.
.options method=trap reltol=3e-4
.save v(rfout) v(pad)
* A step that is not a multiple of the tone period, so the first steps after tone_on see the tone.
.tran 5.37n {tstop} uic
.csparam tstop={tstop}
.csparam read={read}

.control
set num_threads=1
run
let average_from=tstop-200e-9
let read_from=tstop-read
meas tran pad_avg avg v(pad) from=$&average_from to=$&tstop
meas tran rf_max max v(rfout) from=$&read_from to=$&tstop
meas tran rf_min min v(rfout) from=$&read_from to=$&tstop
let pad_v=pad_avg
let rf_amp=(rf_max-rf_min)/2
print pad_v
print rf_amp
wrdata rfout.txt v(rfout)
wrdata pad.txt v(pad)
.endc
.end
