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
* The gm pair is long, because at L=0.13 the 2 nm per-instance length spread moves the threshold by about 4 mV
* as well as the area term. With both long the loop current still follows 1/R and the pmos units carry it.
* The diode of xgmn1 is closed through a source follower, so that its cascode xgmc1 sits between gm_top and gm_d1.
* The follower takes its current from vdd, so no level-shift current leaves the diode and its sink need not match.
xgmp1 gm_top gm_pgate vdd vdd sg13_lv_pmos w=64u l=3u ng=4 $ pmos unit, l=3u for supply rejection, W/L 21 keeps its own saturation voltage and vgp's drop small enough for it and xgmc2 at ss, 1.08 V, 85 C, bcs
xgmp2 gm_pgate gm_pgate vdd vdd sg13_lv_pmos w=64u l=3u ng=4 $ diode of every pmos unit in the block
xgmc1 gm_top gm_cas gm_d1 vss sg13_lv_nmos w=5u l=0.5u ng=1 $ cascode of xgmn1
xgmn1 gm_d1 gm_gate vss vss sg13_lv_nmos w=40u l=4u ng=4 $ gm device, 160 um2 for 0.3 mV threshold sigma
xgmf vdd gm_top gm_gate vss sg13_lv_nmos w=1.2u l=2u ng=1 $ follower, its Vgs lifts gm_top clear of xgmc1 when fast and hot, W/L 0.6 leaves xgmp1 its room when slow and hot
xgms gm_gate shift_d vss vss sg13_lv_nmos w=2.8u l=0.7u ng=1 $ follower sink, copy of xshd
xgmc2 gm_pgate gm_cas gm_d2 vss sg13_lv_nmos w=10u l=1u ng=2 $ long, so the supply-following vgp barely moves gm_d2
xgmn2 gm_d2 gm_gate gm_src vss sg13_lv_nmos w=160u l=4u ng=16 $ four gm devices, loop ratio 4
xgmr gm_src gm_srl vss rppd w=2u l=14.3u $ rppd half
xgmrs gm_srl vss vss rsil w=1u l=264u $ rsil half
xgcp gm_cas gm_pgate vdd vdd sg13_lv_pmos w=64u l=3u ng=4 $ one unit into the loop cascode bias
xgcn gm_cas gm_cas gm_casr vss sg13_lv_nmos w=5u l=0.5u ng=1 $ copy of xgmc1, so gm_d1 follows gm_casr
xgcr1 gm_casr gm_cr1 vss rppd w=2u l=23.2u $ 3 kohm units, 4.7 of them put gm_casr near 0.24 V
xgcr2 gm_cr1 gm_cr2 vss rppd w=2u l=23.2u $ xgmr unit
xgcr3 gm_cr2 gm_cr3 vss rppd w=2u l=23.2u $ xgmr unit
xgcr4 gm_cr3 gm_cr4 vss rppd w=2u l=23.2u $ xgmr unit
xgcr5 gm_cr4 vss vss rppd w=2u l=16.2u $ 0.7 of a unit, gm_d2 clear of xgmn2's saturation voltage when slow and hot

* LEVEL-SHIFT SINKS
xshp shift_d gm_pgate vdd vdd sg13_lv_pmos w=8u l=3u ng=1 $ 1/8 unit, matched to the return xmirpl
xshd shift_d shift_d vss vss sg13_lv_nmos w=2.8u l=0.7u ng=1 $ 2 um2, short enough to keep a threshold that holds the diode clear of its saturation voltage

* START-UP
* The kick sense mirrors the loop pmos, so it reads zero current even when gm_gate has floated up with the loop cascodes off.
xsup su_sense gm_pgate vdd vdd sg13_lv_pmos w=8u l=3u ng=1 $ 1/8 unit, pulls su_sense high once the loop runs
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

* MODE-STEPPED MIRROR
* 23.5 units feed mir_top in every mode, a few more in the middle and low modes, and the mode sets how many
* fingers of the mirror take them.
* Each finger is a copy of one finger of M1 (5/0.13 um), so the mirror runs at M1's density in each mode and
* spreads the per-instance length error over many instances. The high band, with the highest gm/Id in M1,
* takes the widest mirror. The replica drain of the always-on group is the regulator's sense.
* Each group's cascode is 200/440 of its fingers' width, as M2 is of M1, cut into instances of 4.5 to 5.3 um
* near M2's 5 um finger: at 2.27 um the narrow-width threshold put vcas 17 mV higher than M2 needs, which
* the regulator could not give at ss, 1.08 V and 85 C in the low band.
xmirp0 mir_top gm_pgate vdd vdd sg13_lv_pmos w=64u l=3u ng=4 $ 23.5 units always on, 410 uA at tt
xmirp1 mir_top gm_pgate vdd vdd sg13_lv_pmos w=64u l=3u ng=4 $ unit
xmirp2 mir_top gm_pgate vdd vdd sg13_lv_pmos w=64u l=3u ng=4 $ unit
xmirp3 mir_top gm_pgate vdd vdd sg13_lv_pmos w=64u l=3u ng=4 $ unit
xmirp4 mir_top gm_pgate vdd vdd sg13_lv_pmos w=64u l=3u ng=4 $ unit
xmirp5 mir_top gm_pgate vdd vdd sg13_lv_pmos w=64u l=3u ng=4 $ unit
xmirp6 mir_top gm_pgate vdd vdd sg13_lv_pmos w=64u l=3u ng=4 $ unit
xmirp7 mir_top gm_pgate vdd vdd sg13_lv_pmos w=64u l=3u ng=4 $ unit
xmirp8 mir_top gm_pgate vdd vdd sg13_lv_pmos w=64u l=3u ng=4 $ unit
xmirp9 mir_top gm_pgate vdd vdd sg13_lv_pmos w=64u l=3u ng=4 $ unit
xmirp10 mir_top gm_pgate vdd vdd sg13_lv_pmos w=64u l=3u ng=4 $ unit
xmirp11 mir_top gm_pgate vdd vdd sg13_lv_pmos w=64u l=3u ng=4 $ unit
xmirp12 mir_top gm_pgate vdd vdd sg13_lv_pmos w=64u l=3u ng=4 $ unit
xmirp13 mir_top gm_pgate vdd vdd sg13_lv_pmos w=64u l=3u ng=4 $ unit
xmirp14 mir_top gm_pgate vdd vdd sg13_lv_pmos w=64u l=3u ng=4 $ unit
xmirp15 mir_top gm_pgate vdd vdd sg13_lv_pmos w=64u l=3u ng=4 $ unit
xmirp16 mir_top gm_pgate vdd vdd sg13_lv_pmos w=64u l=3u ng=4 $ unit
xmirp17 mir_top gm_pgate vdd vdd sg13_lv_pmos w=64u l=3u ng=4 $ unit
xmirp18 mir_top gm_pgate vdd vdd sg13_lv_pmos w=64u l=3u ng=4 $ unit
xmirp19 mir_top gm_pgate vdd vdd sg13_lv_pmos w=64u l=3u ng=4 $ unit
xmirp20 mir_top gm_pgate vdd vdd sg13_lv_pmos w=64u l=3u ng=4 $ unit
xmirp21 mir_top gm_pgate vdd vdd sg13_lv_pmos w=64u l=3u ng=4 $ unit
xmirp22 mir_top gm_pgate vdd vdd sg13_lv_pmos w=64u l=3u ng=4 $ unit
xmirp23 mir_top gm_pgate vdd vdd sg13_lv_pmos w=32u l=3u ng=2 $ half unit
xmirpl mir_top gm_pgate vdd vdd sg13_lv_pmos w=8u l=3u ng=1 $ 1/8 unit, returns the current that xmirs draws from vbias
xmirlo1 mir_lo gm_pgate vdd vdd sg13_lv_pmos w=32u l=3u ng=2 $ four half units, two units more in the low band, M1 near 9.4 mA at tt and 12.1 mA at ss, 1.08 V, 85 C, bcs, where vcas meets vdd
xmirlo2 mir_lo gm_pgate vdd vdd sg13_lv_pmos w=32u l=3u ng=2 $ low-band half unit
xmirlo3 mir_lo gm_pgate vdd vdd sg13_lv_pmos w=32u l=3u ng=2 $ low-band half unit
xmirlo4 mir_lo gm_pgate vdd vdd sg13_lv_pmos w=32u l=3u ng=2 $ low-band half unit
xmirsw mir_top lo_n mir_lo vdd sg13_lv_pmos w=40u l=0.13u ng=8 $ drops about 5 mV at 35 uA, mir_lo goes to vdd when off
xmirm1 mir_mid gm_pgate vdd vdd sg13_lv_pmos w=64u l=3u ng=4 $ one unit more in the middle mode, M1 near 3.6 mA
xmirswm mir_top mid_n mir_mid vdd sg13_lv_pmos w=10u l=0.13u ng=2 $ a quarter of xmirsw for a quarter of its current
xmirl mir_top vbias vss rppd w=0.5u l=78u $ 40 kohm at 1/8 unit, mir_top 0.09 to 0.14 V above vbias, shares the room between the cascodes (fast, hot, 1.32 V) and the pmos units (slow, hot, 1.08 V, bcs)
xmirlc mir_top vbias cap_cmim w=23.5u l=23.5u $ 0.83 pF, keeps the 33 ns time constant (40 kohm x 0.83 pF) that 55 kohm and 0.6 pF gave, closes the diode directly above the loop's bandwidth
xmirs vbias shift_d vss vss sg13_lv_nmos w=2.8u l=0.7u ng=1 $ level-shift sink, copy of xshd
xmircap vbias vss cap_cmim w=30u l=30u $ 1.35 pF shunts the mirror noise at vbias
* Group A, four fingers, on in every mode: 1/22 of M1 in the low band
xmirca1 mir_top vcas mir_d vss sg13_lv_nmos w=4.545u l=0.13u ng=1 $ 9.09 um in two, 200/440 of the four fingers, near M2's 5 um finger
xmirca2 mir_top vcas mir_d vss sg13_lv_nmos w=4.545u l=0.13u ng=1 $ cascode
xmirna1 mir_d vbias vss vss sg13_lv_nmos w=5u l=0.13u ng=1 $ copy of one M1 finger
xmirna2 mir_d vbias vss vss sg13_lv_nmos w=5u l=0.13u ng=1 $ M1 finger
xmirna3 mir_d vbias vss vss sg13_lv_nmos w=5u l=0.13u ng=1 $ M1 finger
xmirna4 mir_d vbias vss vss sg13_lv_nmos w=5u l=0.13u ng=1 $ M1 finger
* Group B, seven fingers, on in the middle and high modes: eleven in all, 1/8 of M1 near 3.6 mA in the middle mode
xmircb1 mir_top cas_b mir_db vss sg13_lv_nmos w=5.303u l=0.13u ng=1 $ 15.9 um in three, 200/440 of seven fingers, gate switched with the mode
xmircb2 mir_top cas_b mir_db vss sg13_lv_nmos w=5.303u l=0.13u ng=1 $ cascode
xmircb3 mir_top cas_b mir_db vss sg13_lv_nmos w=5.303u l=0.13u ng=1 $ cascode
xmirnb1 mir_db vbias vss vss sg13_lv_nmos w=5u l=0.13u ng=1 $ M1 finger
xmirnb2 mir_db vbias vss vss sg13_lv_nmos w=5u l=0.13u ng=1 $ M1 finger
xmirnb3 mir_db vbias vss vss sg13_lv_nmos w=5u l=0.13u ng=1 $ M1 finger
xmirnb4 mir_db vbias vss vss sg13_lv_nmos w=5u l=0.13u ng=1 $ M1 finger
xmirnb5 mir_db vbias vss vss sg13_lv_nmos w=5u l=0.13u ng=1 $ M1 finger
xmirnb6 mir_db vbias vss vss sg13_lv_nmos w=5u l=0.13u ng=1 $ M1 finger
xmirnb7 mir_db vbias vss vss sg13_lv_nmos w=5u l=0.13u ng=1 $ M1 finger
* Group C, thirteen fingers, on in the high band: 24 in all, 1/3.7 of M1 near 1.6 mA
xmircc1 mir_top cas_c mir_dc vss sg13_lv_nmos w=4.924u l=0.13u ng=1 $ 29.5 um in six, 200/440 of thirteen fingers, gate switched with the mode
xmircc2 mir_top cas_c mir_dc vss sg13_lv_nmos w=4.924u l=0.13u ng=1 $ cascode
xmircc3 mir_top cas_c mir_dc vss sg13_lv_nmos w=4.924u l=0.13u ng=1 $ cascode
xmircc4 mir_top cas_c mir_dc vss sg13_lv_nmos w=4.924u l=0.13u ng=1 $ cascode
xmircc5 mir_top cas_c mir_dc vss sg13_lv_nmos w=4.924u l=0.13u ng=1 $ cascode
xmircc6 mir_top cas_c mir_dc vss sg13_lv_nmos w=4.924u l=0.13u ng=1 $ cascode
xmirnc1 mir_dc vbias vss vss sg13_lv_nmos w=5u l=0.13u ng=1 $ M1 finger
xmirnc2 mir_dc vbias vss vss sg13_lv_nmos w=5u l=0.13u ng=1 $ M1 finger
xmirnc3 mir_dc vbias vss vss sg13_lv_nmos w=5u l=0.13u ng=1 $ M1 finger
xmirnc4 mir_dc vbias vss vss sg13_lv_nmos w=5u l=0.13u ng=1 $ M1 finger
xmirnc5 mir_dc vbias vss vss sg13_lv_nmos w=5u l=0.13u ng=1 $ M1 finger
xmirnc6 mir_dc vbias vss vss sg13_lv_nmos w=5u l=0.13u ng=1 $ M1 finger
xmirnc7 mir_dc vbias vss vss sg13_lv_nmos w=5u l=0.13u ng=1 $ M1 finger
xmirnc8 mir_dc vbias vss vss sg13_lv_nmos w=5u l=0.13u ng=1 $ M1 finger
xmirnc9 mir_dc vbias vss vss sg13_lv_nmos w=5u l=0.13u ng=1 $ M1 finger
xmirnc10 mir_dc vbias vss vss sg13_lv_nmos w=5u l=0.13u ng=1 $ M1 finger
xmirnc11 mir_dc vbias vss vss sg13_lv_nmos w=5u l=0.13u ng=1 $ M1 finger
xmirnc12 mir_dc vbias vss vss sg13_lv_nmos w=5u l=0.13u ng=1 $ M1 finger
xmirnc13 mir_dc vbias vss vss sg13_lv_nmos w=5u l=0.13u ng=1 $ M1 finger
* An off group's cascode gate is pulled to vss, so its fingers take no current and their drains sit at vss.
xgateb_n cas_b lo_n vcas vss sg13_lv_nmos w=1u l=0.13u ng=1 $ passes vcas to group B, no DC current
xgateb_p cas_b sel_lo vcas vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ pmos half, passes vcas above the nmos half's reach
xgateb_off cas_b sel_lo vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ group B off in the low band
xhin_p hi_n sel_hi vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ complement of sel_hi for group C
xhin_n hi_n sel_hi vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ drives internal gates only
xgatec_n cas_c sel_hi vcas vss sg13_lv_nmos w=1u l=0.13u ng=1 $ passes vcas to group C
xgatec_p cas_c hi_n vcas vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ pmos half
xgatec_off cas_c hi_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ group C off outside the high band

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
* The shunt and its diode run at 50 nA to 1 uA and need the high threshold of L=0.13, so each is a stack of four
* short devices with one gate, which keeps that threshold and spreads the threshold error over four instances.
xcasd1 cas_ref cas_ref cas_rd1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ diode stack, four times the width of one 0.3/0.13 device over four lengths
xcasd2 cas_rd1 cas_ref cas_rd2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ diode stack
xcasd3 cas_rd2 cas_ref cas_rd3 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ diode stack
xcasd4 cas_rd3 cas_ref vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ diode stack, holds cas_ref above xcasm's saturation voltage
xcass1 vcas cas_ref cas_rs1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ shunt stack, a copy of the diode stack
xcass2 cas_rs1 cas_ref cas_rs2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ shunt stack
xcass3 cas_rs2 cas_ref cas_rs3 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ shunt stack
xcass4 cas_rs3 cas_ref vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ shunt stack
xcass5 vcas cas_ref cas_rs5 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ second shunt stack, twice the diode's current, so more of the pair's difference current reaches vcas
xcass6 cas_rs5 cas_ref cas_rs6 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ second shunt stack
xcass7 cas_rs6 cas_ref cas_rs7 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ second shunt stack
xcass8 cas_rs7 cas_ref vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ second shunt stack
xcasr1 vdd cas_pu vss rppd w=0.5u l=672u $ pull-up unit, 345 kohm
xcasr2 cas_pu vcas vss rppd w=0.5u l=672u $ 690 kohm in all puts the vcas pole near 100 kHz
xcascap vcas vss cap_cmim w=36u l=36u $ 1.9 pF, dominant pole of the regulator and RF ground for M2's gate
xtgtp cas_target gm_pgate vdd vdd sg13_lv_pmos w=32u l=3u ng=2 $ half unit into the target divider
xtgtr1a cas_target cas_th vss rppd w=0.5u l=13.9u $ 7 kohm, with xtgtr1b the high-band target near 0.22 V at tt
xtgtr1b cas_th cas_tmid vss rhigh w=1u l=11.4u $ 15.5 kohm of sheet, its -2300 ppm/K and wide corner take the target down where the loop current is highest (hot, bcs) and up where it is lowest (cold, wcs)
xtgtr2 cas_tmid cas_tlow vss rppd w=0.5u l=6.8u $ 3.5 kohm, middle-mode target
xtgtr3 cas_tlow vss vss rppd w=0.5u l=6.8u $ 3.5 kohm more, low-band target near 0.28 V, under the vcas ceiling at ss and 1.08 V
xtgtsw cas_tmid sel_hi vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ shorts xtgtr2 and xtgtr3 in the high band
xtgtswm cas_tlow sel_mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ shorts xtgtr3 in the middle mode

* DETECTOR AND BUFFER BIAS
xdetp ibias_det gm_pgate vdd vdd sg13_lv_pmos w=32u l=3u ng=2 $ half unit, about 10 uA
xbufp buf_src gm_pgate vdd vdd sg13_lv_pmos w=32u l=3u ng=2 $ half unit, about 10 uA, buf_src goes to vdd when off
xbufsw ibias_buf test_n buf_src vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ on in test mode
xbufpd ibias_buf test_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ holds ibias_buf low with test at 0
.ends lna_bias
