.include lna_input.sp
.include lna_tank.sp
.include lna_det.sp

.subckt gailna_core rfin lg_out g s d rfout vbias vcas sel_lo lift_lo ibias_det det_p det_n vdd vss
xin rfin lg_out g s d vbias vcas sel_lo lift_lo vdd vss lna_input
xtank d rfout sel_lo lift_lo vdd vss lna_tank
xdet rfout ibias_det det_p det_n vdd vss lna_det
.ends gailna_core
