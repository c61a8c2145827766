buffer loop gain into the test pad by Tian's method
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/lna_bias.sp
.include ../cells/lna_det.sp
.include ../cells/lna_buf.sp
.param vdd=1.2
.param vi=1 ii=0 cload=10p

* SUPPLY AND STATIC PINS
vsup vdd 0 {vdd}
vband band_drive 0 {vdd}
rband band_drive band 1k
vmid mid_drive 0 0
rmid mid_drive mid 1k
vtest test_drive 0 {vdd}
rtest test_drive test 1k

* BLOCKS
xbias band mid test vbias vcas sel_lo sel_hi sel_mid lift_lo test_on ibias_det ibias_buf vdd 0 lna_bias
xdet rfout ibias_det det_p det_n vdd 0 lna_det
rport rfout 0 50
xbuf det_p det_n out fb pad ibias_buf test_on vdd 0 lna_buf
cpad pad 0 {cload}

* LOOP BREAK
* The loop is cut between out and fb, ahead of the isolation resistor and the fast-path capacitor,
* so both feedback paths, the pad and its load stay on the loop. The first run injects a series voltage, the second a current into fb, and
* the two give the loop gain with both sides of the cut loaded.
vinj fb out dc 0 ac {vi}
iinj 0 fb dc 0 ac {ii}

.control
set num_threads=1
op
let pad_dc=v(pad)
let out_dc=v(out)
let vdd_dc=v(vdd)
set op_run=$curplot
ac dec 50 10 1e9
let vout=v(out)
let vfb=v(fb)
set voltage_run=$curplot

alterparam vi=0
alterparam ii=1
reset
ac dec 50 10 1e9
let icur=i(vinj)
let tv=-{$voltage_run}.vout/{$voltage_run}.vfb
let ti=icur/(1-icur)
let loop=(tv*ti-1)/(tv+ti+2)
let loop_db=db(loop)
let loop_deg=cph(loop)*180/pi
meas ac ugf when loop_db=0
meas ac phase_ugf find loop_deg at=ugf

* The pad must sit near the pedestal k = 1/4 and on the loop output, with only the gain network's
* current in the isolation resistor, or the operating point is not the working one.
let ratio={$op_run}.pad_dc/{$op_run}.vdd_dc
let drop=abs({$op_run}.pad_dc-{$op_run}.out_dc)
if ratio > 0.15 and ratio < 0.35 and drop < 1e-3
  let pm_deg=180+phase_ugf
  let ugf_hz=ugf
  print pm_deg
  print ugf_hz
else
  echo pad operating point outside the pedestal window
end
.endc
.end
