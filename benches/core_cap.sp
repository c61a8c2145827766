* gailna_core drain node capacitance, high band
.include ../cells/gailna_core.sp
.include ../cells/coil.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2
.options reltol=1e-4

* SUPPLY, MODE AND BIAS
* vbias and vcas take their high-band values at tt from the full circuit, since lna_bias is not part of this block.
vsup vdd 0 {vdd}
vlo sel_lo 0 0
vhi lift_lo 0 {vdd}
vbias vbias 0 0.48
vcas vcas 0 0.75
idet vdd ibias_det 10u

* COILS AND PORTS
xlg lg_out g coil l=7.7n
xls s 0 coil l=1.3n
rsrc rfin 0 50
rload rfout 0 50
xdut rfin lg_out g s d rfout vbias vcas sel_lo lift_lo ibias_det det_p det_n vdd 0 gailna_core

* DRAIN PROBE
* An ideal choke feeds d and a 1 V test source drives it through a large capacitor, so
* the source current is the admittance of the drawn drain node with its port load.
lchoke vdd d 1
vtest test 0 dc 0 ac 1
ccouple test d 1

.control
op
ac lin 1 2.0e9 2.0e9
let y = -i(vtest)
let d_cap_ff = imag(y)/(2*pi*2.0e9)*1e15
let d_res_ohm = 1/real(y)
print d_cap_ff d_res_ohm
.endc
.end
