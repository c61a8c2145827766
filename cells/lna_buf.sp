.subckt lna_buf det_p det_n pad fb ibias_buf test_on vdd vss

* MODE CONTROL
xrtest test_on test_g vss rppd w=0.5u l=19u                 $ 10 kohm gate resistor
xinvp test_off test_g vdd vdd sg13_lv_pmos w=1u l=0.13u      $ minimum inverter, no static current
xinvn test_off test_g vss vss sg13_lv_nmos w=0.5u l=0.13u    $ minimum inverter

* BIAS
xmref ibias_buf ibias_buf vss vss sg13_lv_nmos w=8u l=4u     $ sinks ibias_buf
xmsink pbias ibias_buf vss vss sg13_lv_nmos w=8u l=4u        $ 1:1 into the PMOS reference
xmpref pbias pbias vdd vdd sg13_lv_pmos w=20u l=1u ng=2      $ PMOS reference, 10 uA
xpoff pbias test_g vdd vdd sg13_lv_pmos w=1u l=0.13u         $ holds every PMOS source off while test_on is low
xmtail tail pbias vdd vdd sg13_lv_pmos w=10u l=1u            $ 5 uA tail

* INPUT PAIR
* One row: pa na nb pb.
xmpa out1 inp tail vdd sg13_lv_pmos w=50u l=2.5u ng=5        $ 250 um2 per side for 0.2 mV input sigma, weak inversion for a high gm/Id
xmna mirror inn tail vdd sg13_lv_pmos w=50u l=2.5u ng=5      $ as xmpa
xmnb mirror inn tail vdd sg13_lv_pmos w=50u l=2.5u ng=5      $ as xmpa
xmpb out1 inp tail vdd sg13_lv_pmos w=50u l=2.5u ng=5        $ as xmpa

* LOAD MIRROR
* One 10 um device a side, W/L 1.2, leaves out1 70 mV above the load's saturation voltage at ss and 85 C.
* A stacked pair lost 40 to 60 mV to its lower half there.
xrshift mirror mirror_drain vss rppd w=0.5u l=10u            $ about 5.3 kohm drops the diode drain to the level of out1, so the mirror adds no offset
xmla mirror_drain mirror vss vss sg13_lv_nmos w=12u l=10u    $ long, 120 um2 keeps the load share of the input sigma near 0.3 mV
xmlb out1 mirror vss vss sg13_lv_nmos w=12u l=10u            $ as xmla
xout1off out1 test_off vss vss sg13_lv_nmos w=0.5u l=0.13u   $ holds the output device off while test_on is low

* OUTPUT STAGE
xmout pad out1 vss vss sg13_lv_nmos w=40u l=1u ng=4          $ 20 uA in weak inversion, saturated at the 0.24 V pedestal, second pole near 7 MHz into 10 pF
xmsrc pad pbias vdd vdd sg13_lv_pmos w=40u l=1u ng=4         $ 20 uA, twice the PMOS reference
xcc out1 comp cap_cmim w=36u l=36u                          $ 2 pF Miller capacitor, loop crossover near 1 MHz
xrz comp pad vss rppd w=0.5u l=10u                          $ 5 kohm, twice 1/gm of xmout, zero in the left half plane
xpull pad test_off vss vss sg13_lv_nmos w=2u l=0.13u         $ pad pull-down while test_on is low

* PEDESTAL AND GAIN NETWORK
* The divider sets k = 1/5 from one rppd unit of 672 um against four, which keeps xmout 50 mV clear of
* its saturation voltage at 85 C and 1.08 V. The feedback side repeats it
* with both ends on fb, so both inputs see the same source resistance and the gain is its
* Thevenin resistance over the two 96 um units, about 2.8.
xr1p det_p inp vss rppd w=0.5u l=96u                        $ second unit of the input resistor
xbotp inp vss vss rppd w=0.5u l=672u                        $ divider unit, 345 kohm
xtop1p inp top2p vss rppd w=0.5u l=672u                     $ divider unit
xtop2p top2p top3p vss rppd w=0.5u l=672u                   $ divider unit
xtop3p top3p top4p vss rppd w=0.5u l=672u                   $ divider unit
xtop4p top4p ptop vss rppd w=0.5u l=672u                    $ divider unit
xswtop ptop test_off vdd vdd sg13_lv_pmos w=10u l=0.13u      $ opens the divider while test_on is low, under 0.1% of the divider when on

xr1n det_n inn vss rppd w=0.5u l=96u                        $ as xr1p
xcff fb inn cap_cmim w=18u l=18u                            $ 0.5 pF across the feedback resistance cancels the pole of the input pair capacitance
xbotn inn fb vss rppd w=0.5u l=672u                         $ divider unit
xtop1n inn top2n vss rppd w=0.5u l=672u                     $ divider unit
xtop2n top2n top3n vss rppd w=0.5u l=672u                   $ divider unit
xtop3n top3n top4n vss rppd w=0.5u l=672u                   $ divider unit
xtop4n top4n fb vss rppd w=0.5u l=672u                      $ divider unit
.ends lna_buf
