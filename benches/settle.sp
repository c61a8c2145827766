* gailna core current settling after power-up and after each band change, test 1
.include ../cells/gailna.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2 band_sel=1
.param to_other=21u back=41u
.options method=gear

* SUPPLY AND STATIC PINS
* Powers up in band_sel, changes to the other band 20 us after the ramp and back 20 us later.
vsup vdd 0 pwl(0 0 1u {vdd})
vband band_drive 0 pwl(0 0 1u {band_sel*vdd} {to_other} {band_sel*vdd} {to_other+1n} {(1-band_sel)*vdd}
+ {back} {(1-band_sel)*vdd} {back+1n} {band_sel*vdd})
rband band_drive band 1k
vmid mid_drive 0 0
rmid mid_drive mid 1k
vtest test_drive 0 pwl(0 0 1u {vdd})
rtest test_drive test 1k

* TERMINATIONS
rsrc rfin 0 50
rload rfout 0 50
xdut rfin rfout pad band mid test vdd 0 gailna
cpad pad 0 10p

* CORE CURRENT
* Both branches of LD, read from the coil's own elements. meas/settle.tcl takes the band
* from v(band) at the end of each window.
.control
tran 10n 61u 0 uic
let core = i(l.xdut.xld.lcoil) + @r.xdut.xld.rpar[i]
wrdata core.txt core v(band)
.endc
.save i(l.xdut.xld.lcoil) @r.xdut.xld.rpar[i] v(band)
.end
