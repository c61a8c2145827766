.subckt lna_input rfin lg_out g s d vbias vcas sel_lo lift_lo vdd vss

* DC BLOCK AND GATE BIAS
xcin1 rfin lg_out cap_cmim w=57.7u l=57.7u     $ 8 x 5 pF, keeps C_IN out of the low-band real part
xcin2 rfin lg_out cap_cmim w=57.7u l=57.7u
xcin3 rfin lg_out cap_cmim w=57.7u l=57.7u
xcin4 rfin lg_out cap_cmim w=57.7u l=57.7u
xcin5 rfin lg_out cap_cmim w=57.7u l=57.7u
xcin6 rfin lg_out cap_cmim w=57.7u l=57.7u
xcin7 rfin lg_out cap_cmim w=57.7u l=57.7u
xcin8 rfin lg_out cap_cmim w=57.7u l=57.7u
xrgb vbias g vss rppd w=0.5u l=19u             $ 10 kohm, its noise is divided down by the match

* INPUT PAIR
xm1 dm1 g s vss sg13_lv_nmos w=440u l=0.13u ng=88  $ Cgg about 0.5 pF of the 0.7 pF high-band resonance
xm2 d vcas dm1 vss sg13_lv_nmos w=200u l=0.13u ng=40 $ smaller drops M1 into triode at 10 mA

* GATE-SOURCE BANK
xcex1 g s cap_cmim w=5.5u l=5.5u               $ 45 fF, trims the high-band resonance
xcex2 g cex2_b cap_cmim w=45u l=45u            $ 3.0 pF, low-band resonance with LG + LS
xsw0 cex2_b sw0_g s vss sg13_lv_nmos w=130u l=0.13u ng=26 $ about 5.5 ohm on, 85 fF off
xrsw0 sel_lo sw0_g vss rppd w=0.5u l=19u      $ 10 kohm gate feed
xrcex2 lift_lo cex2_b vss rppd w=0.5u l=38u    $ lifts the off switch's drain, no current when on
.ends lna_input
