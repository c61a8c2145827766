* gailna pad settling after a step at the buffer input, with the tester's pad load
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/lna_bias.sp
.include ../cells/lna_det.sp
.include ../cells/lna_buf.sp
.param vdd=1.2 cload=10p
.options method=gear reltol=1e-4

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
xbuf det_step det_n out out pad ibias_buf test_on vdd 0 lna_buf
cpad pad 0 {cload}

* STEP
* 10 mV in series with det_p at 10 us stands for the detector's response to a tone, about
* 28 mV at the pad, the size of a reading at the hot corners.
vstep det_step det_p pwl(0 0 10u 0 10.001u 10m)

.control
set num_threads=1
tran 2n 40u
meas tran pad_before avg v(pad) from=9u to=10u
meas tran pad_after avg v(pad) from=38u to=40u
let step=pad_after-pad_before
let left=abs(v(pad)-pad_after)/abs(step)
meas tran t_settle when left=0.01 fall=last

* The pad must sit near the pedestal and the step must come through with the buffer's gain.
let ratio=pad_before/v(vdd)[0]
if ratio > 0.15 and ratio < 0.35 and step > 0.02 and step < 0.04
  let pad_settle_us=(t_settle-10u)*1e6
  let pad_step_mv=step*1000
  print pad_settle_us
  print pad_step_mv
else
  echo pad outside its window, so no settling time is printed
  print ratio step
end
.endc
.end
