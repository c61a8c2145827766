.include coil.sp
.include gailna_core.sp
.include lna_bias.sp
.include lna_buf.sp

.subckt gailna rfin rfout pad band mid test vdd vss
xcore rfin lg_out g s d rfout vbias vcas sel_lo lift_lo ibias_det det_p det_n vdd vss gailna_core

* COILS
xlg lg_out g coil l=7.7n                      $ LG + LS at 9 nH holds S11 over the MIM corners
xls s vss coil l=1.3n                         $ sets the real part with the band-stepped current
xld vdd d coil l=8n                           $ with CD1 and the drawn drain capacitance, peaks the high band near 2 GHz

* BIAS AND TEST READ
xbias band mid test vbias vcas sel_lo sel_hi sel_mid lift_lo test_on ibias_det ibias_buf vdd vss lna_bias
xbuf det_p det_n buf_out buf_out pad ibias_buf test_on vdd vss lna_buf

* WIRE LOADS BETWEEN BLOCKS
xwvbias vbias vss cparasitic c=60f            $ bias block to the core, about 300 um
xwvcas vcas vss cparasitic c=60f
xwdetp det_p vss cparasitic c=40f             $ core to buffer
xwdetn det_n vss cparasitic c=40f
xwpad pad vss cparasitic c=80f                $ buffer to the pad ring
.ends gailna
