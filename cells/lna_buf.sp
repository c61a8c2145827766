.subckt lna_buf det_p det_n out fb pad ibias_buf test_on vdd vss

* MODE CONTROL
xrtest test_on test_g vss rppd w=0.5u l=19u                 $ 10 kohm gate resistor
xinvp test_off test_g vdd vdd sg13_lv_pmos w=1u l=0.13u      $ minimum inverter, no static current
xinvn test_off test_g vss vss sg13_lv_nmos w=0.5u l=0.13u    $ minimum inverter

* BIAS
xmref ibias_buf ibias_buf vss vss sg13_lv_nmos w=8u l=4u     $ sinks ibias_buf
xmsink pbias ibias_buf vss vss sg13_lv_nmos w=8u l=4u        $ 1:1 into the PMOS reference
xmpref pbias pbias vdd vdd sg13_lv_pmos w=20u l=1u ng=2      $ PMOS reference, 10 uA
xpoff pbias test_g vdd vdd sg13_lv_pmos w=1u l=0.13u         $ holds every PMOS source off while test_on is low
xmtail tail pbias vdd vdd sg13_lv_pmos w=20u l=1u ng=2      $ 10 uA tail, 1:1 with xmpref, doubles the pair gm for a faster loop

* INPUT PAIR
* One row: pa na nb pb.
xmpa out1 inp tail vdd sg13_lv_pmos w=50u l=2.5u ng=5        $ 250 um2 per side for 0.2 mV input sigma, weak inversion for a high gm/Id
xmna mirror inn tail vdd sg13_lv_pmos w=50u l=2.5u ng=5      $ as xmpa
xmnb mirror inn tail vdd sg13_lv_pmos w=50u l=2.5u ng=5      $ as xmpa
xmpb out1 inp tail vdd sg13_lv_pmos w=50u l=2.5u ng=5        $ as xmpa

* LOAD MIRROR
* One device a side in moderate inversion. Its diode holds Vgs 75 mV above vdss at ff and 85 C, and
* xmout's Vgs sits above the diode's at every corner, so xmlb keeps its margin without a level shift.
xmla mirror mirror vss vss sg13_lv_nmos w=10u l=10u          $ W/L 1, 100 um2, load share of the input sigma near 0.25 mV
xmlb out1 mirror vss vss sg13_lv_nmos w=10u l=10u            $ as xmla
xout1off out1 test_off vss vss sg13_lv_nmos w=0.5u l=0.13u   $ holds the output device off while test_on is low

* OUTPUT STAGE
xmout out out1 vss vss sg13_lv_nmos w=30u l=1u ng=3         $ W/L 30 at 120 uA, near the load diode's density, so its Vgs tracks the diode's over temperature
xmsrc out pbias vdd vdd sg13_lv_pmos w=240u l=1u ng=24       $ 120 uA, twelve times the PMOS reference, so the gm of xmout holds a 1 Mohm pad load to 0.04 mV
xcc out1 comp cap_cmim w=26u l=26u                          $ 1.01 pF Miller capacitor, crossover near 2.6 MHz at tt, which the pad no longer slows
xrz comp out vss rppd w=0.5u l=5u                           $ 2.6 kohm, above 1/gm of xmout, zero in the left half plane

* PAD ISOLATION
* The gain network's feedback end sits on the pad, so a DC load on the pad costs only the loop
* gain's share. Above about 1 MHz the loop closes through xcff from fb, ahead of xriso, which keeps
* the pad capacitance out of the fast path. The top cell ties fb to out.
xriso fb pad vss rppd w=1u l=3.8u                           $ 1.05 kohm, short enough that the pad settles in 3 us at 100 pF, long enough to hide it from the fast path
xpull pad test_off vss vss sg13_lv_nmos w=2u l=0.13u         $ pad pull-down while test_on is low

* PEDESTAL AND GAIN NETWORK
* The divider sets k = 1/4 from two rppd units of 358 um against six. The higher pedestal lets xmout run
* near the load diode's current density, with 50 mV clear of its saturation voltage at 85 C and 1.08 V.
* The feedback side repeats it with both ends on the pad, so both inputs see the same source resistance.
* The gain is that Thevenin resistance (276 kohm) over the detector's 50 kohm filter resistor and xr1p,
* about 2.8. A gain of 4 was tried: it lifted the reading 45% and the pad sigma 37%, because the
* detector pairs set most of that sigma, and it put the pair capacitance on the filter node, which
* slowed the pad at ss and 85 C.
xr1p det_p inp vss rppd w=0.5u l=96u                        $ second unit of the input resistor, keeps the pair capacitance off det_p
xbot1p inp bot2p vss rppd w=0.5u l=358u                     $ divider unit, 184 kohm
xbot2p bot2p vss vss rppd w=0.5u l=358u                     $ divider unit
xtop1p inp top2p vss rppd w=0.5u l=358u                     $ divider unit
xtop2p top2p top3p vss rppd w=0.5u l=358u                   $ divider unit
xtop3p top3p top4p vss rppd w=0.5u l=358u                   $ divider unit
xtop4p top4p top5p vss rppd w=0.5u l=358u                   $ divider unit
xtop5p top5p top6p vss rppd w=0.5u l=358u                   $ divider unit
xtop6p top6p ptop vss rppd w=0.5u l=358u                    $ divider unit
xswtop ptop test_off vdd vdd sg13_lv_pmos w=10u l=0.13u      $ opens the divider while test_on is low, under 0.1% of the divider when on

xr1n det_n inn vss rppd w=0.5u l=96u                        $ as xr1p
xcff fb inn cap_cmim w=18u l=18u                            $ 0.49 pF fast path, its zero with the feedback resistance sits on the input-pair pole, so the pad settles without a slow tail
xbot1n inn bot2n vss rppd w=0.5u l=358u                     $ divider unit
xbot2n bot2n pad vss rppd w=0.5u l=358u                     $ divider unit
xtop1n inn top2n vss rppd w=0.5u l=358u                     $ divider unit
xtop2n top2n top3n vss rppd w=0.5u l=358u                   $ divider unit
xtop3n top3n top4n vss rppd w=0.5u l=358u                   $ divider unit
xtop4n top4n top5n vss rppd w=0.5u l=358u                   $ divider unit
xtop5n top5n top6n vss rppd w=0.5u l=358u                   $ divider unit
xtop6n top6n pad vss rppd w=0.5u l=358u                     $ divider unit
.ends lna_buf
