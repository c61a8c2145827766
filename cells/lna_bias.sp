.subckt lna_bias band mid test vbias vcas sel_lo sel_hi sel_mid lift_lo test_on ibias_det ibias_buf vdd vss

* MODE DECODING
* One line per mode and a rail of its own that lifts the off low-band switch drains.
* mid selects the middle mode whatever band is.
xbandn_p band_n band vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the nmos width for a mid-rail threshold
xbandn_n band_n band vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ drives internal gates only
xmidn_p mid_n mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ as the band inverter
xmidn_n mid_n mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ as the band inverter
xlift_pa lift_lo band vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ nand of band and mid_n, high unless the low band is on
xlift_pb lift_lo mid_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ nand pull-up
xlift_na lift_lo band lift_x vss sg13_lv_nmos w=2u l=0.13u ng=1 $ stacked pair, twice the inverter width
xlift_nb lift_x mid_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ stacked pair
xsello_p sel_lo lift_lo vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ low-band line, drives 10 kohm switch gate resistors
xsello_n sel_lo lift_lo vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ low-band line
xselhi_pa selhi_x band vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ nor of band and mid, stacked pull-up twice as wide
xselhi_pb sel_hi mid selhi_x vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ stacked pull-up
xselhi_na sel_hi band vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ nor pull-down
xselhi_nb sel_hi mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ nor pull-down
xselmid_p sel_mid mid_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ middle-mode line, buffered from the pin
xselmid_n sel_mid mid_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ middle-mode line
xlon_p lo_n sel_lo vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ low-band select of the mirror switch, apart from the lift rail
xlon_n lo_n sel_lo vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ drives one internal gate
xtestn_p test_n test vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ as the band inverter
xtestn_n test_n test vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ as the band inverter
xteston_p test_on test_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ as the band inverter
xteston_n test_on test_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ as the band inverter

* CONSTANT GM LOOP
* The diode of xgmn1 is closed through a level shift, so that its cascode xgmc1 sits between gm_top and gm_d1
* rather than under the gate voltage of xgmn1, which at ff and 85 C is too low to hold both in saturation.
xgmp1 gm_top gm_pgate vdd vdd sg13_lv_pmos w=48u l=3u ng=4 $ pmos unit, l=3u for supply rejection, W/L 16 keeps vgp high enough for xgmc2
xgmpl gm_top gm_pgate vdd vdd sg13_lv_pmos w=6u l=3u ng=1 $ 1/8 unit, returns the current that xgms draws from the diode
xgmp2 gm_pgate gm_pgate vdd vdd sg13_lv_pmos w=48u l=3u ng=4 $ diode of every pmos unit in the block
xgmc1 gm_top gm_cas gm_d1 vss sg13_lv_nmos w=5u l=0.5u ng=1 $ holds xgmn1 near M1's drain voltage
xgmn1 gm_d1 gm_gate vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ gm device, 1/44 of M1 at M1's high-band current density
xgml gm_top gm_gate vss rppd w=0.5u l=165u $ 85 kohm at 1/8 unit, gm_top sits 0.14 to 0.17 V above gm_gate
xgmlc gm_top gm_gate cap_cmim w=20u l=20u $ 0.6 pF, closes the diode directly above the loop's bandwidth
xgms gm_gate gm_gate vss vss sg13_lv_nmos w=1.25u l=0.13u ng=1 $ 1/8 of xgmn1, draws the level-shift current
xgmc2 gm_pgate gm_cas gm_d2 vss sg13_lv_nmos w=10u l=1u ng=2 $ long, so the supply-following vgp barely moves gm_d2
xgmn2 gm_d2 gm_gate gm_src vss sg13_lv_nmos w=40u l=0.13u ng=8 $ four gm devices, loop ratio 4
xgmr gm_src vss vss rppd w=2u l=23.2u $ 3.0 kohm sets the unit current near 18 uA, M1 at 0.8 mA in the high band
xgcp gm_cas gm_pgate vdd vdd sg13_lv_pmos w=48u l=3u ng=4 $ one unit into the loop cascode bias
xgcn gm_cas gm_cas gm_casr vss sg13_lv_nmos w=5u l=0.5u ng=1 $ copy of xgmc1, so gm_d1 follows gm_casr
xgcr1 gm_casr gm_cr1 vss rppd w=2u l=23.2u $ xgmr units, 4.2 of them put gm_casr near 0.22 V
xgcr2 gm_cr1 gm_cr2 vss rppd w=2u l=23.2u $ xgmr unit
xgcr3 gm_cr2 gm_cr3 vss rppd w=2u l=23.2u $ xgmr unit
xgcr4 gm_cr3 gm_cr4 vss rppd w=2u l=23.2u $ xgmr unit
xgcr5 gm_cr4 vss vss rppd w=2u l=4.6u $ fifth of a unit

* START-UP
* The kick sense mirrors the loop pmos, so it reads zero current even when gm_gate has floated up with the loop cascodes off.
xsup su_sense gm_pgate vdd vdd sg13_lv_pmos w=6u l=3u ng=1 $ 1/8 unit, pulls su_sense high once the loop runs
xsupd1 su_sense vdd su_pd1 vss sg13_lv_nmos w=0.15u l=10u ng=1 $ stack of eight sinks about 0.3 uA, under 1 uA at every corner
xsupd2 su_pd1 vdd su_pd2 vss sg13_lv_nmos w=0.15u l=10u ng=1 $ pull-down stack
xsupd3 su_pd2 vdd su_pd3 vss sg13_lv_nmos w=0.15u l=10u ng=1 $ pull-down stack
xsupd4 su_pd3 vdd su_pd4 vss sg13_lv_nmos w=0.15u l=10u ng=1 $ pull-down stack
xsupd5 su_pd4 vdd su_pd5 vss sg13_lv_nmos w=0.15u l=10u ng=1 $ pull-down stack
xsupd6 su_pd5 vdd su_pd6 vss sg13_lv_nmos w=0.15u l=10u ng=1 $ pull-down stack
xsupd7 su_pd6 vdd su_pd7 vss sg13_lv_nmos w=0.15u l=10u ng=1 $ pull-down stack
xsupd8 su_pd7 vdd su_src vss sg13_lv_nmos w=0.15u l=10u ng=1 $ pull-down stack
xsukp su_kick su_sense vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ minimum inverter, no static current
xsukn su_kick su_sense su_src vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum inverter
xsui gm_pgate su_kick su_src vss sg13_lv_nmos w=1u l=1u ng=1 $ injector, long to soften the kick
xsur su_src vss vss rppd w=0.5u l=19u $ 10 kohm, all start-up current reads as v(su_src) and limits the kick to tens of uA
* Both caps slow the kick edges. Without them the kit's models stop with a too-small time step on gm_pgate during the ramp.
xsucap su_sense vss cap_cmim w=8u l=8u $ 96 fF
xsukcap su_kick vss cap_cmim w=8u l=8u $ 96 fF
xsucas vcas su_sense vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ holds vcas at vdd until the loop runs

* BAND-STEPPED MIRROR
* The units feed mir_top, which closes the mirror diode onto vbias through a level shift. A cascode on the
* diode under vbias itself does not fit at ff and 85 C, where vbias is lowest and the drain target highest.
xmirp0 mir_top gm_pgate vdd vdd sg13_lv_pmos w=48u l=3u ng=4 $ unit always on
xmirp0b mir_top gm_pgate vdd vdd sg13_lv_pmos w=48u l=3u ng=4 $ second unit, two put M1 near 1.6 mA in the high band for gain
xmirpl mir_top gm_pgate vdd vdd sg13_lv_pmos w=6u l=3u ng=1 $ 1/8 unit, returns the current that xmirs draws from vbias
xmirp1 mir_lo gm_pgate vdd vdd sg13_lv_pmos w=48u l=3u ng=4 $ twelve switched units, 14 in all for the low band
xmirp2 mir_lo gm_pgate vdd vdd sg13_lv_pmos w=48u l=3u ng=4 $ switched unit
xmirp3 mir_lo gm_pgate vdd vdd sg13_lv_pmos w=48u l=3u ng=4 $ switched unit
xmirp4 mir_lo gm_pgate vdd vdd sg13_lv_pmos w=48u l=3u ng=4 $ switched unit
xmirp5 mir_lo gm_pgate vdd vdd sg13_lv_pmos w=48u l=3u ng=4 $ switched unit
xmirp6 mir_lo gm_pgate vdd vdd sg13_lv_pmos w=48u l=3u ng=4 $ switched unit
xmirp7 mir_lo gm_pgate vdd vdd sg13_lv_pmos w=48u l=3u ng=4 $ switched unit
xmirp8 mir_lo gm_pgate vdd vdd sg13_lv_pmos w=48u l=3u ng=4 $ switched unit
xmirp9 mir_lo gm_pgate vdd vdd sg13_lv_pmos w=48u l=3u ng=4 $ switched unit
xmirp10 mir_lo gm_pgate vdd vdd sg13_lv_pmos w=48u l=3u ng=4 $ switched unit
xmirp11 mir_lo gm_pgate vdd vdd sg13_lv_pmos w=48u l=3u ng=4 $ switched unit
xmirp12 mir_lo gm_pgate vdd vdd sg13_lv_pmos w=48u l=3u ng=4 $ switched unit
* Twelve switched units on top of two give a step near 6.5 in M1's current, short of the unit ratio of 7, because the source loss of LS and M2's lower drain resistance move M1 apart from xmirn in the two bands.
xmirsw mir_top lo_n mir_lo vdd sg13_lv_pmos w=120u l=0.13u ng=24 $ drops about 10 mV at 240 uA, mir_lo goes to vdd when off
xmirm1 mir_mid gm_pgate vdd vdd sg13_lv_pmos w=48u l=3u ng=4 $ three switched units for the middle mode, five in all
xmirm2 mir_mid gm_pgate vdd vdd sg13_lv_pmos w=48u l=3u ng=4 $ middle-mode unit
xmirm3 mir_mid gm_pgate vdd vdd sg13_lv_pmos w=48u l=3u ng=4 $ middle-mode unit
xmirswm mir_top mid_n mir_mid vdd sg13_lv_pmos w=30u l=0.13u ng=6 $ a quarter of xmirsw for a quarter of its current
xmirc mir_top vcas mir_d vss sg13_lv_nmos w=5u l=0.13u ng=1 $ replica of M2, 1/40
xmirn mir_d vbias vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ mirror device, copy of M1, 1/44
xmirl mir_top vbias vss rppd w=0.5u l=107u $ 55 kohm at 1/8 unit, mir_top sits 0.09 to 0.15 V above vbias, enough for xmirc and not too much for the units
xmirlc mir_top vbias cap_cmim w=20u l=20u $ 0.6 pF, closes the diode directly above the loop's bandwidth
xmirs vbias gm_gate vss vss sg13_lv_nmos w=1.25u l=0.13u ng=1 $ 1/8 of xgmn1, draws the level-shift current
xmircap vbias vss cap_cmim w=30u l=30u $ 1.35 pF shunts the mirror noise at vbias

* CASCODE GATE REGULATOR
* In the low band at ss and 1.08 V, vcas sits only 40 to 50 mV below vdd, where no pull-up transistor stays saturated.
* vcas is therefore pulled up by a resistor and held by a shunt, and the pair's difference current runs a diode
* that carries only the shunt's current, so the loop has its gain with a single slow node at vcas.
xcast vdd cas_tail vss rppd w=0.5u l=50u $ 26 kohm tail, a resistor because cas_tail comes within 0.25 V of vdd when hot at 1.08 V
* The sense gate takes its own net through a short feed resistor, so the loop bench can place its injection there.
xcasf mir_d cas_sense vss rppd w=0.5u l=5u $ about 2.7 kohm, its pole with the gate lies far above 100 MHz
xcasa cas_mir cas_sense cas_tail cas_tail sg13_lv_pmos w=4u l=2u ng=1 $ pmos pair for inputs near 0.25 V, W/L 2 lifts cas_tail clear of cas_ref
xcasb cas_ref cas_target cas_tail cas_tail sg13_lv_pmos w=4u l=2u ng=1 $ matched to xcasa
xcasmd cas_mir cas_mir vss vss sg13_lv_nmos w=4.5u l=3u ng=1 $ pair load, l=3u keeps enough threshold that the diode stays clear of its saturation voltage when fast and hot
xcasm cas_ref cas_mir vss vss sg13_lv_nmos w=4.5u l=3u ng=1 $ its output resistance sets most of the loop gain
xcasd cas_ref cas_ref vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ 50 nA to 1 uA, short for a high threshold, holds cas_ref above xcasm's saturation voltage
xcass vcas cas_ref vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ shunt, 1:1 with xcasd
xcasr1 vdd cas_pu vss rppd w=0.5u l=672u $ pull-up unit, 345 kohm
xcasr2 cas_pu vcas vss rppd w=0.5u l=672u $ 690 kohm in all puts the vcas pole near 100 kHz
xcascap vcas vss cap_cmim w=36u l=36u $ 1.9 pF, dominant pole of the regulator and RF ground for M2's gate
xtgtp cas_target gm_pgate vdd vdd sg13_lv_pmos w=24u l=3u ng=2 $ half unit into the target divider
xtgtr1 cas_target cas_tmid vss rppd w=0.5u l=47.6u $ 24 kohm, high-band target near 0.22 V
xtgtr2 cas_tmid cas_tlow vss rppd w=0.5u l=6.8u $ 3.5 kohm, middle-mode target
xtgtr3 cas_tlow vss vss rppd w=0.5u l=6.8u $ 3.5 kohm more, low-band target near 0.28 V, under the vcas ceiling at ss and 1.08 V
xtgtsw cas_tmid sel_hi vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ shorts xtgtr2 and xtgtr3 in the high band
xtgtswm cas_tlow sel_mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ shorts xtgtr3 in the middle mode

* DETECTOR AND BUFFER BIAS
xdetp ibias_det gm_pgate vdd vdd sg13_lv_pmos w=24u l=3u ng=2 $ half unit, about 10 uA
xbufp buf_src gm_pgate vdd vdd sg13_lv_pmos w=24u l=3u ng=2 $ half unit, about 10 uA, buf_src goes to vdd when off
xbufsw ibias_buf test_n buf_src vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ on in test mode
xbufpd ibias_buf test_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ holds ibias_buf low with test at 0
.ends lna_bias
