cascode-gate regulator loop gain by Tian's method
.include ../cells/gailna.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2 band_sel=1 mid_sel=0
.param vi=1 ii=0
.options method=gear reltol=1e-4

* SUPPLY AND STATIC PINS
vsup vdd 0 {vdd}
vband band_drive 0 {band_sel*vdd}
rband band_drive band 1k
vmid mid_drive 0 {mid_sel*vdd}
rmid mid_drive mid 1k
vtest test_drive 0 0
rtest test_drive test 1k

* TERMINATIONS
rsrc rfin 0 50
rload rfout 0 50
xdut rfin rfout pad band mid test vdd 0 gailna
cpad pad 0 10p

* LOOP BREAK
* The loop is cut in the instance of the top cell, between the replica drain xdut.xbias.mir_d and
* the sense gate xdut.xbias.cas_sense. The injection source sits across the feed resistor between
* them, which it overrides, so the resistor carries no current of the loop. The first run injects
* a series voltage, the second a current into the gate side.
vinj xdut.xbias.cas_sense xdut.xbias.mir_d dc 0 ac {vi}
iinj 0 xdut.xbias.cas_sense dc 0 ac {ii}

.control
op
let vdd_dc=v(vdd)
let vcas_dc=v(xdut.vcas)
let sense_dc=v(xdut.xbias.mir_d)
let target_dc=v(xdut.xbias.cas_target)
set op_run=$curplot
ac dec 50 1 1e9
let vout=v(xdut.xbias.mir_d)
let vin=v(xdut.xbias.cas_sense)
set voltage_run=$curplot

alterparam vi=0
alterparam ii=1
reset
ac dec 50 1 1e9
let icur=i(vinj)
let tv=-{$voltage_run}.vout/{$voltage_run}.vin
let ti=icur/(1-icur)
let loop=(tv*ti-1)/(tv+ti+2)
let loop_db=db(loop)
let loop_deg=cph(loop)*180/pi
meas ac ugf when loop_db=0
meas ac phase_ugf find loop_deg at=ugf
meas ac gain_10hz find loop_db at=10

* The replica drain must sit on its target with vcas below vdd, or the loop is not the working one.
let error={$op_run}.sense_dc-{$op_run}.target_dc
let room={$op_run}.vdd_dc-{$op_run}.vcas_dc
let vcas_op={$op_run}.vcas_dc
if abs(error) < 0.03 and room > 0.005 and vcas_op > 0.4
  let pm_deg=180+phase_ugf
  let ugf_hz=ugf
  let dc_gain_db=gain_10hz
  let vcas_room_mv=room*1000
  print pm_deg
  print dc_gain_db
  print ugf_hz
  print vcas_room_mv
else
  echo regulator operating point outside its window, so no loop figure is printed
  print error room
end
.endc
.end
