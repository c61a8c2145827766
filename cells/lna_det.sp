.subckt lna_det rfout ibias_det det_p det_n vdd vss

* INPUT COUPLING
xcin rfout gate_rf cap_cmim w=30u l=30u                     $ 1.35 pF, twelve times the gate load, so the gate sees 0.91 of rfout
xrg1 bias gate_rf vss rppd w=0.5u l=96u                     $ 50 kohm, high-pass corner near 2 MHz
xrg2 bias gate_ref vss rppd w=0.5u l=96u                    $ as xrg1, keeps the four gates alike
xrg3 bias gate_rep1 vss rppd w=0.5u l=96u                   $ as xrg1
xrg4 bias gate_rep2 vss rppd w=0.5u l=96u                   $ as xrg1

* SQUARING AND REPLICA PAIRS
* One row, common-centroid for both pairs: dummy, 1a 3a 2a 4a 4b 2b 3b 1b, dummy.
xdum1 vss vss vss vss sg13_lv_nmos w=10u l=0.4u             $ end dummy, one finger
xm1a vdd gate_rf src_det vss sg13_lv_nmos w=40u l=0.4u ng=4  $ half of the RF device, weak inversion for a square law near 1/(8 n Ut), 0.4 um is quasi-static at 2 GHz
xm3a vdd gate_rep1 src_rep vss sg13_lv_nmos w=40u l=0.4u ng=4 $ replica of xm1a
xm2a vdd gate_ref src_det vss sg13_lv_nmos w=50u l=0.4u ng=5 $ 1.25 times the RF device, its slight expansion holds the square law to 110 mV
xm4a vdd gate_rep2 src_rep vss sg13_lv_nmos w=50u l=0.4u ng=5 $ replica of xm2a
xm4b vdd gate_rep2 src_rep vss sg13_lv_nmos w=50u l=0.4u ng=5 $ as xm4a
xm2b vdd gate_ref src_det vss sg13_lv_nmos w=50u l=0.4u ng=5 $ as xm2a
xm3b vdd gate_rep1 src_rep vss sg13_lv_nmos w=40u l=0.4u ng=4 $ as xm3a
xm1b vdd gate_rf src_det vss sg13_lv_nmos w=40u l=0.4u ng=4  $ as xm1a, 80 um in all sets about 108 fF on rfout and 0.6 mV sigma
xdum2 vss vss vss vss sg13_lv_nmos w=10u l=0.4u             $ end dummy

* SOURCE BYPASS
xcsd src_det vss cap_cmim w=26u l=26u                       $ 1 pF, holds the pair source at RF ground, which the square law needs
xcsr src_rep vss cap_cmim w=26u l=26u                       $ as xcsd

* RF FILTER
xrfd src_det det_p vss rppd w=0.5u l=96u                    $ 50 kohm, also the first unit of the buffer input resistor
xrfr src_rep det_n vss rppd w=0.5u l=96u                    $ as xrfd
xcfd det_p vss cap_cmim w=26u l=26u                         $ 1 pF, with xrfd keeps the tone off det_p
xcfr det_n vss cap_cmim w=26u l=26u                         $ as xcfd

* TAILS
* One row, tails on both sides of the reference diode: td1 tr1 ref tr2 td2.
xmtd1 src_det ibias_det vss vss sg13_lv_nmos w=8u l=8u       $ half tail, 64 um2 holds the tail share of the offset near 0.2 mV
xmtr1 src_rep ibias_det vss vss sg13_lv_nmos w=8u l=8u       $ as xmtd1
xmref ibias_det ibias_det vss vss sg13_lv_nmos w=16u l=8u ng=2 $ sinks ibias_det, 1:1 with each tail
xmtr2 src_rep ibias_det vss vss sg13_lv_nmos w=8u l=8u       $ as xmtd1
xmtd2 src_det ibias_det vss vss sg13_lv_nmos w=8u l=8u       $ as xmtd1

* GATE BIAS
xmsink pbias ibias_det vss vss sg13_lv_nmos w=8u l=8u        $ half the reference current into the PMOS mirror
xmpin pbias pbias vdd vdd sg13_lv_pmos w=4u l=2u             $ mirror input, its mismatch moves both pairs alike
xmpout bias pbias vdd vdd sg13_lv_pmos w=4u l=2u             $ 1:1 with xmpin
xmbias bias bias bias_low vss sg13_lv_nmos w=40u l=0.4u ng=4 $ copy of a squaring device, so the pair sources sit near bias_low
xrbias bias_low vss vss rppd w=0.5u l=96u                   $ 50 kohm puts bias_low near 0.23 V, the tail headroom
xcbias bias vss cap_cmim w=36u l=36u                        $ 2 pF, RF ground for the gate bias
.ends lna_det
