* gailna test read at 2.0 GHz, high band
.include ../cells/gailna.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2 ftone=2.0e9 pin_dbm=-25
.param emf='sqrt(8*50*1e-3*pow(10, pin_dbm/10))'
.options method=gear

* SUPPLY AND STATIC PINS
* Test is raised with the part powered, as on the tester. The DC values serve the S21 run at test 0.
vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vband band_drive 0 0
rband band_drive band 1k
vtest test_drive 0 pwl(0 0 1.5u 0 1.501u {vdd})
rtest test_drive test 1k

* TONE AT -25 DBM, ON ONCE THE BUFFER HAS SETTLED
* The pad settles about 1 us after the tone starts. It is read over 5.2 to 5.3 us.
vtone emf 0 dc 0 ac 1 sin(0 {emf} {ftone} 4u)
rsrc emf rfin 50
rload rfout 0 50
xdut rfin rfout pad band test vdd 0 gailna

* TIME GRID FOR THE TONE WINDOW
* A repeating PWL puts a time point every 20 ps over the last 25 ns, where the tone at rfout is read.
vgrid grid 0 pwl(0 0 20p 1m 40p 0) td=5.275u r=0
rgrid grid 0 1k
cpad pad 0 10p

.control
op
ac lin 1 2.0e9 2.0e9
wrdata ac.txt v(rfout)
tran 10n 5.3u 0 uic
wrdata pad.txt v(pad)
wrdata rfout.txt v(rfout)
.endc
.save v(pad) v(rfout)
.end
