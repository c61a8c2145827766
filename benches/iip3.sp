* gailna two-tone linearity at 2.0 GHz, high band
.include ../cells/gailna.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2 pin_dbm=-30
.param emf='sqrt(8*50*1e-3*pow(10, pin_dbm/10))'
* Trapezoidal integration on a fixed step. A step set by the truncation error follows the tones and
* adds third-order products of its own, several dB above the true ones at -30 dBm.
.options method=trap

* SUPPLY AND STATIC PINS
vsup vdd 0 {vdd}
vband band_drive 0 0
rband band_drive band 1k
vmid mid_drive 0 0
rmid mid_drive mid 1k
vtest test_drive 0 0
rtest test_drive test 1k

* TONES 20 MHZ APART, ON FROM THE OPERATING POINT
* The run starts from the operating point, because a supply ramp would need 4 us on the fine step.
vf1 emf mid dc 0 sin(0 {emf} 1.99e9)
vf2 mid 0 dc 0 sin(0 {emf} 2.01e9)
rsrc emf rfin 50
rload rfout 0 50
xdut rfin rfout pad band mid test vdd 0 gailna
cpad pad 0 10p

* The step is 1/40 of the period at 2.03 GHz, and no truncation-error step falls below it after the
* first nanosecond. The products are read over 300 to 400 ns, which holds whole periods of each.
.control
tran 12.5p 400n 0 12.5p
wrdata rfout.txt v(rfout)
.endc
.save v(rfout)
.end
