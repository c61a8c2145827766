.subckt lna_tank d rfout sel_lo lift_lo vdd vss

* TANK CAPACITORS
xcd1 d vss cap_cmim w=4.6u l=4.6u              $ 32 fF, trims the high-band tank that LD at 8 nH makes with the drawn drain node
xcd2 d cd2_b cap_cmim w=25.8u l=25.8u          $ 1.0 pF, low-band tank
xsw2 cd2_b sw2_g vss vss sg13_lv_nmos w=100u l=0.13u ng=20 $ 7 ohm, branch Q well above 5
xrsw2 sel_lo sw2_g vss rppd w=0.5u l=19u              $ 10 kohm gate feed
xrcd2 lift_lo cd2_b vss rppd w=0.5u l=38u             $ 20 kohm, lifts the off switch drain, no current when on

* HIGH-BAND DAMPING
xr1 d r1_b vss rppd w=2u l=100u                $ R1, about 13 kohm, mild damping only
xsw1 r1_b sw1_g vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 $ on while sel_lo is low (high band and middle mode), R1 carries no DC
xrsw1 sel_lo sw1_g vss rppd w=0.5u l=19u              $ 10 kohm gate feed

* OUTPUT COUPLING
xcout d rfout cap_cmim w=15.9u l=15.9u         $ 0.38 pF, high-band drain load near 1 kohm
xcout2 d cout2_b cap_cmim w=51.6u l=51.6u      $ 4.0 pF, low band, pulls the drain load down
xsw3 cout2_b sw3_g rfout vss sg13_lv_nmos w=100u l=0.13u ng=20 $ on the rfout side, where the swing is small
xrsw3 sel_lo sw3_g vss rppd w=0.5u l=19u              $ 10 kohm gate feed
xrcout2 lift_lo cout2_b vss rppd w=0.5u l=38u         $ 20 kohm, lifts the off switch drain, no current when on
xrout rfout vss vss rppd w=0.5u l=38u          $ 20 kohm, DC-defines rfout without a load
.ends lna_tank
