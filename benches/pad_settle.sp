* gailna pad settling after a tone steps on at the detector input, with the tester's pad load
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/lna_bias.sp
.include ../cells/lna_det.sp
.include ../cells/lna_buf.sp
.param vdd=1.2 cload=10p ftone=200e6 pout_dbm=-13
.param emf='sqrt(8*50*1e-3*pow(10, pout_dbm/10))'
* Trapezoidal integration, which does not damp the tone as gear does.
.options method=trap reltol=1e-4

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
xbuf det_p det_n out out pad ibias_buf test_on vdd 0 lna_buf
cpad pad 0 {cload}

* TONE
* The output port at -13 dBm, a -25 dBm tone through 12 dB of gain, is switched on at 1 us
* into the detector's own input, so the step passes its squaring pairs and RF filter. The tone
* runs at 200 MHz, far above the 2 MHz input coupling and the 3 MHz RF filter. A 2.0 GHz tone
* gave the same settling within 1 ns at tt and takes ten times as long.
vtone emf 0 dc 0 sin(0 {emf} {ftone} 1u)
rsrc emf rfout 50
rport rfout 0 50

* The step is bounded at 0.5 ns, a tenth of the tone's period: at tt with 100 pF it gave the
* settling time of a 0.25 ns bound within 1 ns and the step within 0.2%, at 65% of the CPU time.
.control
set num_threads=1
tran 1n 10u 0 0.5n
meas tran pad_before avg v(pad) from=0.5u to=1u
meas tran pad_after avg v(pad) from=9u to=10u
let step=pad_after-pad_before
let left=abs(v(pad)-pad_after)/abs(step)
meas tran t_settle when left=0.01 fall=last

* The pad must sit near the pedestal and the tone must lift it by a reading's size.
let ratio=pad_before/v(vdd)[0]
if ratio > 0.15 and ratio < 0.35 and step > 0.01 and step < 0.1
  let pad_settle_us=(t_settle-1u)*1e6
  let pad_step_mv=step*1000
  print pad_settle_us
  print pad_step_mv
else
  echo pad outside its window, so no settling time is printed
  print ratio step
end
.endc
.end
