* the known parameter set with a detector whose pad falls with power
.model gailna_fit gailna_va
+ r_in_lo=35.7 l_in_lo=7.9e-09 c_in_lo=3.43e-12 gm_lo=0.134 vsat_lo=0.3 r_out_lo=71.4 l_out_lo=4.0e-09 c_out_lo=5.37e-12 en_lo=6.8e-10
+ r_in_hi=47.3 l_in_hi=8.4e-09 c_in_hi=8.96e-13 gm_hi=0.0775 vsat_hi=0.25 r_out_hi=62.4 l_out_hi=6.86e-10 c_out_hi=8.6e-12 en_hi=7.1e-10
+ det_k=0.2 det_slope=-614 det_tau=1.6e-07 det_f0=1.8e+06 det_zeta=0.5
