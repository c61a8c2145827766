* gailna core current and cascode gate settling after power-up and after each mode change, test 1
.include ../cells/gailna.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2 band_sel=1 mid_sel=0
.options method=gear

* SUPPLY AND STATIC PINS
* Powers up in the mode of band_sel and mid_sel (S), then steps every 20 us through S A B S B A S,
* where A and B are the two other modes, so the run holds each of the six changes once. In the
* middle mode the band pin stays at band_sel.
.param band_a={mid_sel*band_sel + (1-mid_sel)*(1-band_sel)} mid_a=0
.param band_b={mid_sel*(1-band_sel) + (1-mid_sel)*band_sel} mid_b={1-mid_sel}
vsup vdd 0 pwl(0 0 1u {vdd})
vband band_drive 0 pwl(0 0 1u {band_sel*vdd}
+ 21u {band_sel*vdd} 21.001u {band_a*vdd} 41u {band_a*vdd} 41.001u {band_b*vdd}
+ 61u {band_b*vdd} 61.001u {band_sel*vdd} 81u {band_sel*vdd} 81.001u {band_b*vdd}
+ 101u {band_b*vdd} 101.001u {band_a*vdd} 121u {band_a*vdd} 121.001u {band_sel*vdd})
rband band_drive band 1k
vmid mid_drive 0 pwl(0 0 1u {mid_sel*vdd}
+ 21u {mid_sel*vdd} 21.001u {mid_a*vdd} 41u {mid_a*vdd} 41.001u {mid_b*vdd}
+ 61u {mid_b*vdd} 61.001u {mid_sel*vdd} 81u {mid_sel*vdd} 81.001u {mid_b*vdd}
+ 101u {mid_b*vdd} 101.001u {mid_a*vdd} 121u {mid_a*vdd} 121.001u {mid_sel*vdd})
rmid mid_drive mid 1k
vtest test_drive 0 pwl(0 0 1u {vdd})
rtest test_drive test 1k

* TERMINATIONS
rsrc rfin 0 50
rload rfout 0 50
xdut rfin rfout pad band mid test vdd 0 gailna
cpad pad 0 10p

* CORE CURRENT AND CASCODE GATE
* Both branches of LD, read from the coil's own elements. meas/settle.tcl names each window
* by the band and mid pins at its end. The step is bounded at 50 ns: at tt, high band, it gave
* every settling time within 11 ns of a 10 ns bound, at 36% of the CPU time.
.control
tran 50n 141u 0 uic
let core = i(l.xdut.xld.lcoil) + @r.xdut.xld.rpar[i]
wrdata core.txt core v(xdut.vcas) v(band) v(mid)
.endc
.save i(l.xdut.xld.lcoil) @r.xdut.xld.rpar[i] v(xdut.vcas) v(band) v(mid)
.end
