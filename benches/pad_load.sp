gailna pad shift under a tester's DC load
.include ../cells/gailna.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2 band_sel=1 mid_sel=0
.param rmeter=1e6 gnd_on=0 vdd_on=0
.options method=gear reltol=1e-4

* SUPPLY AND STATIC PINS
vsup vdd 0 {vdd}
vband band_drive 0 {band_sel*vdd}
rband band_drive band 1k
vmid mid_drive 0 {mid_sel*vdd}
rmid mid_drive mid 1k
vtest test_drive 0 {vdd}
rtest test_drive test 1k

* TERMINATIONS
rsrc rfin 0 50
rload rfout 0 50
xdut rfin rfout pad band mid test vdd 0 gailna
cpad pad 0 10p

* METER
* A meter that is off is left in place at 1e15 ohm, so each operating point has the same netlist.
rmeter_gnd pad 0 {rmeter+(1-gnd_on)*1e15}
rmeter_vdd pad vdd {rmeter+(1-vdd_on)*1e15}

.control
set num_threads=1
op
let pad_open=v(pad)
let vdd_dc=v(vdd)
set open_run=$curplot

alterparam gnd_on=1
reset
op
let pad_gnd=v(pad)
set gnd_run=$curplot

alterparam gnd_on=0
alterparam vdd_on=1
reset
op
let pad_vdd=v(pad)
set vdd_run=$curplot

let shift_gnd_mv=1000*({$gnd_run}.pad_gnd-{$open_run}.pad_open)
let shift_vdd_mv=1000*({$vdd_run}.pad_vdd-{$open_run}.pad_open)
let worst_mv=abs(shift_gnd_mv)
if abs(shift_vdd_mv) > worst_mv
  let worst_mv=abs(shift_vdd_mv)
end

* The unloaded pad must sit near the pedestal, or the buffer is not in its working point.
let ratio={$open_run}.pad_open/{$open_run}.vdd_dc
if ratio > 0.15 and ratio < 0.35
  let pad_load_mv=worst_mv
  print shift_gnd_mv
  print shift_vdd_mv
  print pad_load_mv
else
  echo pad outside the pedestal window, so no shift is printed
  print ratio
end
.endc
.end
