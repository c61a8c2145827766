# gailna datasheet

gailna is a switched multi-band low-noise amplifier on IHP SG13G2 for a multi-standard receiver. One inductively degenerated cascode on sg13_lv devices covers 0.85 to 1.05 GHz (low band) and 1.85 to 2.15 GHz (high band) from a 1.08 to 1.32 V supply, between -20 and 85 C. The band pin switches a second gate-source capacitor, a second tank capacitor, a second output capacitor and a damping resistor, and it steps the core current about sixfold, so the real part of the input impedance stays between 30 and 50 ohm in both bands. The mid pin selects a third mode for the middle band (1.42 to 1.62 GHz), in which the bias block sets the core current between the two (about 3.4 mA at typical); the middle band's own capacitors are not built yet, so in that mode the RF path keeps the high band's banks and no RF figure is given for it. A squaring detector on the output port, a replica pair and a Miller buffer put the output power on a DC pad, so a production tester can read the gain as a DC voltage.

The coils are off the drawn core and are modelled as lumped inductors with a Q of 10. The drawn core (gailna_core) holds C_IN, the input pair, both switch banks with their capacitors, and the detector with its replica pair. It measures 318.4 by 235.6 um, the bounding box of the GDS that `make layout` writes.

## Block diagram

```
                  LG 7.7 nH                         LD 8.0 nH to vdd
 rfin --C_IN------UUU------+                           |
        40 pF              |                           |
                  +--------v---------+   d   +---------v------------------+
                  | M1, M2 cascode   |------>| load bank                  |------+----> rfout (50 ohm)
                  | Cex1, Cex2 + SW0 |       | CD1, CD2 + SW2, R1 + SW1   |      |
                  +--------+---------+       | C_OUT, C_OUT2 + SW3        |      |
                           | s               +----------------------------+      |
                        LS 1.3 nH to vss                                         |
                                             +-----------------------------------+
                                             v
                                    detector + replica --det_p, det_n--> buffer -1.05k-> pad (to 100 pF)
                                                                           ^
 band, mid, test --> bias: constant gm, start-up, mode-stepped mirror,   |
                vcas regulator --> vbias, vcas, sel_lo, lift_lo, test_on --+
```

The coils, the bias block and the buffer sit outside the drawn core, and the bias block and the buffer are schematic cells.

![Drawn core](gailna_core_layout.png)

The layout picture is drawn from build/layout/gailna_core.gds by `make layout-png`.

## Pins

| Pin | Kind | Function |
|---|---|---|
| rfin | RF input | 50 ohm source, DC-blocked on chip by C_IN |
| rfout | RF output | drives a 50 ohm load through C_OUT (and C_OUT2 in the low band) |
| pad | DC output | test reading through a 1.05 kohm on-chip resistor, into up to 100 pF and a DC load of 200 kohm or more, pulled low when test is 0 |
| band | static CMOS input | with mid at 0, 1 selects the low band and 0 the high band |
| mid | static CMOS input | 1 selects the middle mode whatever band is, 0 for the two first bands (bias only, see Modes) |
| test | static CMOS input | 1 turns the detector buffer on |
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | |

## Modes

| mid | band | test | Mode | Gate bank | Load bank | Core current, tt | pad |
|---|---|---|---|---|---|---|---|
| 0 | 1 | 0 | low band | Cex2 in | CD2 and C_OUT2 in, R1 out | 9.36 mA | pulled low |
| 0 | 1 | 1 | low band, test read | Cex2 in | CD2 and C_OUT2 in, R1 out | 9.36 mA | k vdd + S P_out |
| 0 | 0 | 0 | high band | Cex2 out | CD2 and C_OUT2 out, R1 in | 1.55 mA | pulled low |
| 0 | 0 | 1 | high band, test read | Cex2 out | CD2 and C_OUT2 out, R1 in | 1.55 mA | k vdd + S P_out |
| 1 | either | 0 or 1 | middle mode, bias only | Cex2 out | CD2 and C_OUT2 out, R1 in | 3.42 mA | as for test |

The core currents are the startup bench's readings 20 us after a supply ramp from a zero state (run S, extracted). In the middle mode the bias block sets the middle band's core current, while the RF path keeps the high band's banks until the middle band's capacitors are built; no RF characteristic is given for that mode. The pins are static. They may be changed while the part is powered, and the settling times after such a change are given under the tester procedure.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.08 | 1.2 | 1.32 | V |
| Temperature | -20 | 27 | 85 | C |
| Source and load impedance | | 50 | | ohm |
| Pad load, tester and probe card | | 10 | 100 | pF |
| Pad DC load to vss or vdd, meter | 200 | | | kohm |
| Tone for the test read | | -25 | | dBm |

The characteristics below are given at five corners. Passive corners move with the process, except at ff_hot, where fast devices meet the wcs passives at the hot end of the low supply.

| Corner | MOS | vdd (V) | Temperature (C) | rppd and MIM |
|---|---|---|---|---|
| tt | typical | 1.2 | 27 | typical |
| ss_hot | slow | 1.08 | 85 | wcs |
| ss_cold | slow | 1.08 | -20 | wcs |
| ff_cold | fast | 1.32 | -20 | bcs |
| ff_hot | fast | 1.08 | 85 | wcs |

## Electrical characteristics

Typ is the tt corner, and min and max are taken over the five corners. "Extracted" means the drawn core through its capacitance-only extraction, with the bias block, the buffer and the coils as schematics. The signoff tool prints "schematic" in its netlist column for these runs because the bias block and the buffer have no layout. "Model" means the Verilog-A model (model/gailna.va) with the parameters that the model bench fitted at that corner. The runs are listed under Runs.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Netlist | Run |
|---|---|---|---|---|---|---|---|---|
| S21, lowest in band | 0.85 to 1.05 GHz, band 1 | 10.30 | 11.85 | 13.15 | dB | at least 8 | extracted | S |
| S21, lowest in band | 1.85 to 2.15 GHz, band 0 | 9.66 | 10.55 | 10.55 | dB | at least 8 | extracted | S |
| S21 at the band centre | 0.95 GHz, band 1 | 10.96 | 12.44 | 13.63 | dB | | extracted | S |
| S21 at the band centre | 2.0 GHz, band 0 | 10.91 | 11.43 | 11.43 | dB | | extracted | S |
| S11, highest in band | 0.85 to 1.05 GHz, band 1 | -12.26 | -12.13 | -11.69 | dB | at most -8 | extracted | S |
| S11, highest in band | 1.85 to 2.15 GHz, band 0 | -12.74 | -11.38 | -10.16 | dB | at most -8 | extracted | S |
| Re(Zin) | 0.95 GHz, band 1 | 32.0 | 34.4 | 37.2 | ohm | | extracted | S |
| Re(Zin) | 2.0 GHz, band 0 | 44.9 | 46.3 | 48.2 | ohm | | extracted | S |
| S22, highest in band | 0.85 to 1.05 GHz, band 1 | -5.08 | -4.87 | -4.53 | dB | | extracted | S |
| S22, highest in band | 1.85 to 2.15 GHz, band 0 | -7.19 | -4.83 | -3.23 | dB | | extracted | S |
| Rollett mu, lowest | 0.5 to 3 GHz, band 1 | 1.18 | 1.21 | 1.27 | | | extracted | S |
| Rollett mu, lowest | 0.5 to 3 GHz, band 0 | 1.008 | 1.009 | 1.010 | | | extracted | S |
| Noise figure | 0.95 GHz, band 1 | 1.44 | 2.03 | 2.97 | dB | at most 4.5 | extracted | S |
| Noise figure | 2.0 GHz, band 0 | 1.80 | 2.13 | 2.54 | dB | at most 4.5 (3.5 at tt) | extracted | S |
| Input IP3 | -30 dBm tones at 1.99 and 2.01 GHz, band 0 |  | -2.09 | | dBm | at least -10 at tt | extracted | S |
| Input IP3 | -30 dBm tones 50 MHz apart at 2.0 GHz, band 0 | -3.67 | -2.03 | 0.33 | dBm | | model | S |
| Input IP3 | -30 dBm tones 50 MHz apart at 0.95 GHz, band 1 | 2.58 | 3.62 | 4.27 | dBm | | model | S |
| Supply power | band 1, test 0 |  | 11.90 | | mW | at most 14 at tt | extracted | S |
| Supply power over 30 mismatch samples | band 1, test 0, tt | 11.25 | 11.81 (mean) | 12.27 | mW | at most 14 every sample (project row) | extracted | S |
| Core current | band 1, 20 us after power-up | 7.13 | 9.36 | 10.10 | mA | at least 1 | extracted | S |
| Core current | band 0, 20 us after power-up | 1.17 | 1.55 | 1.68 | mA | at least 0.5 (project row) | extracted | S |
| Core current | mid 1, 20 us after power-up | 2.58 | 3.42 | 3.69 | mA | at least 1 (project row) | extracted | S |
| Core current, sigma over mean | 30 mismatch samples at tt, low band / high band / middle mode |  | 2.28 / 2.31 / 2.43 | | % | at most 3 (project row) | extracted | S |
| Start-up branch current | band 1, 20 us after power-up | 0.16 | 0.30 | 0.51 | uA | at most 1 (project row) | extracted | S |
| Core current and vcas within 1% after power-up | low band | 1.71 | 3.32 | 6.33 | us | at most 10 (project row) | extracted | S |
| Core current and vcas within 1% after power-up | high band | 1.98 | 2.62 | 4.59 | us | at most 10 (project row) | extracted | S |
| Core current and vcas within 1% after power-up | middle mode | 1.88 | 2.47 | 4.95 | us | at most 10 (project row) | extracted | S |
| Core current and vcas within 1% after a mode change | low to high band / high to low band | 1.57 | 2.47 / 1.82 | 4.04 | us | at most 10 (project rows) | extracted | S |
| Core current and vcas within 1% after a mode change | to or from the middle mode, four changes | 1.34 | 1.67 to 2.25 | 3.42 | us | at most 10 (project rows) | extracted | S |
| Gain from power-up, worse band | -30 dBm tones, band switched both ways | 10.81 | 11.39 | 11.39 | dB | at least 8 | extracted | S |
| Buffer phase margin | 10 pF on the pad, test 1 | 59.6 | 62.6 | 67.0 | deg | at least 45 | schematic | S |
| Buffer phase margin | 100 pF on the pad, test 1 | 58.1 | 59.2 | 65.5 | deg | at least 45 (project row) | schematic | S |
| Pad within 1% after the tone starts | 10 pF on the pad | 0.41 | 0.49 | 0.49 | us | at most 0.7 (project row) | schematic | S |
| Pad within 1% after the tone starts | 100 pF on the pad | 1.86 | 2.14 | 2.14 | us | at most 3 (project row) | schematic | S |
| Pad shift under a DC load | 1 Mohm to vss or vdd, worse of the two, each band | 0.029 | 0.033 | 0.040 | mV | at most 0.1 (project row) | extracted | S |
| vcas regulator phase margin | each band and the middle mode | 79.5 | 80.5 (band 1), 82.0 (band 0), 81.2 (mid) | 85.1 | deg | at least 45 | extracted | S |
| vcas regulator loop gain | each band and the middle mode, 10 Hz | 22.0 | 29.8 (band 1), 31.5 (band 0), 31.1 (mid) | 33.0 | dB | at least 20 (project row) | extracted | S |
| vcas regulator loop gain, least of 30 samples | ff_hot and ss_cold, each mode | 24.0 | |  | dB | at least 20 (project row) | extracted | S |
| Pad offset, sigma | zero input, test 1, 30 samples at tt |  | 1.74 | | mV | at most 3 at tt | extracted | S |
| Pedestal V_off | test 1, no tone | 0.2712 | 0.3018 | 0.3313 | V | | extracted | S |
| Pad voltage at -25 dBm | 0.95 GHz, band 1, test 1 | 0.2915 | 0.3348 | 0.3802 | V | | extracted | S |
| Pad voltage at -25 dBm | 2.0 GHz, band 0, test 1 | 0.2908 | 0.3286 | 0.3618 | V | | extracted | S |
| Read error, one reading, magnitude | 0.95 GHz, nominal devices | 0.11 | 0.11 | 0.97 | dB | at most 1.5 at tt, 2.5 at every corner | extracted | S |
| Read error, one reading, magnitude | 2.0 GHz, nominal devices | 0.01 | 0.01 | 1.01 | dB | at most 1.5 at tt, 2.5 at every corner | extracted | S |
| Read error, two readings, magnitude | 0.95 GHz, nominal devices | 0.11 | 0.11 | 0.83 | dB | at most 1.0 (project row) | extracted | S |
| Read error, two readings, magnitude | 2.0 GHz, nominal devices | 0.01 | 0.01 | 0.87 | dB | at most 1.0 (project row) | extracted | S |
| Model S21 less transistor S21, magnitude | 0.95 GHz, band 1 | 0.0003 | 0.0003 | 0.0003 | dB | at most 0.5 | model against extracted | S |
| Model S21 less transistor S21, magnitude | 2.0 GHz, band 0 | 0.0012 | 0.0012 | 0.0066 | dB | at most 0.5 | model against extracted | S |
| Detector slope of the model | fitted at each corner from a 0.95 GHz run | 508 | 596 | 737 | V/W | | model | S |

The read over the mismatch set is given under the tester procedure.

The power limit of the specification holds at typical only, and run S measures power there alone. The bias block and the buffer are schematics in every run, with the drawn core extracted; the phase-margin and pad-settling rows run on the schematic netlist alone. The pad settling bench switches a 200 MHz tone on at rfout, so the detector's squaring pairs and RF filter are part of the step, and a 2.0 GHz tone gives the same settling within 1 ns at tt. The model matches the transistor S21 so closely at the centres because its gain is fitted there, and its NF equals the transistor NF at each centre by construction of its noise source. The model's detector slope moves with the corner as the transistors' does, while the tester uses the one slope published at typical, so the read error at the corners comes from the transistor runs above.

## Runs

| Run | Command | Netlist | CPU time |
|---|---|---|---|
| L | `signoff sim signoff/gailna.toml pad_load --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --at band_sel=1 --at rmeter=2e5,3.9e5 -j 2` | extracted core | under 1 minute |
| S | `make signoff`, which runs `signoff run signoff/gailna.toml` at the five corners with 30 mismatch samples at tt (and at ff_hot and ss_cold for the bias rows), the model bench at each corner and the slope bench at tt | extracted core, model | `signoff run signoff/gailna.toml -j 5` after `make slope` had built the layout and published the slope: 61 minutes of wall time for the rows (3088 s) and the planted faults (593 s) on five jobs of an eight-core machine, beside run Y on three |
| M | `make read-mismatch`, read_lo and read_hi with 30 samples at ss_hot, at ff_hot and at the crossing ff, 1.08 V, 85 C, bcs (doc/read-mismatch.md), with the read benches' former step control and slope | extracted core | the recipe's commands without its layout step (the layout was in use by run X), two jobs for the first command and three for the second, about 125 minutes of wall time on a machine shared with run X |
| X | `make crossings`, 28 crossings outside the five corners (crossings/results.md), with the read benches' former step control and slope | extracted core | six jobs for 80 minutes of wall time, on a machine shared with run M and the budget runs |
| N | `signoff sim crossings/crossings.toml read_lo read_hi --corner ff_1v08_hot_bcs --samples 30 -j 8 --out build/signoff/read-mismatch-crossing`, the second command of `make read-mismatch`, on the present read benches; its figures are in this datasheet and the design notes, and doc/read-mismatch.md still holds run M | extracted core | eight jobs for 19 minutes of wall time |
| Y | `signoff sim crossings/crossings.toml read_lo read_hi --corner` with the 28 crossings, `--samples 0 -j 3 --out build/signoff/crossings-read`: the read benches as they now stand | extracted core | three jobs for 46 minutes of wall time beside run S |
| R | `make model-records`, model bench at tt, then two-tone, compression and 2^16-point spectra on the model (doc/model-records.md), from an earlier parameter fit with the second-pass bias block and buffer | model | 11 minutes |
| P | the S-parameter runs and NF sweeps of `make plots` at the five corners (plots/plots.toml), run with two jobs beside run M, and tools/plots.py, with the detector and read plots drawn from run S and its slope points | extracted core | about 14 minutes of wall time on two jobs |

## Curves

![S21 and S11 over the five corners](plots/sparams.png)

S21 (solid) and S11 (dashed) over 0.5 to 3 GHz in each mode, at the five corners, with the band shaded and the limits of the specification drawn over each band (run P, extracted core).

![Noise figure over each band](plots/nf.png)

Noise figure over 0.75 to 1.15 GHz in the low band and 1.75 to 2.25 GHz in the high band, at the five corners, from .noise with a noiseless source and load (plots/nf_lo_sweep.sp and plots/nf_hi_sweep.sp in run P, extracted core). At the band centres the sweep reads the same figures as the nf benches of run S.

![Detector transfer](plots/detector.png)

Pad voltage against port power at 0.95 and 2.0 GHz, with the published line k vdd + S P (slope bench of run S, extracted core, tt). The shaded span is the port power of a -25 dBm tone for S21 of 9.5 to 15.5 dB. The slope bench reaches 55 uW, and the highest reading of run S, in the low band at ff_cold, lies near 73 uW, beyond the fitted points.

![Read error at each corner](plots/read_corners.png)

Magnitude of the one-reading gain less S21 at the band centre, at -25 dBm with nominal devices, against the limits of 1.5 dB at typical and 2.5 dB at every corner (run S, extracted core). The reading is low at the hot corners (10.43 against 10.96 dB at 0.95 GHz at ss_hot) and high at the cold ones (12.20 against 11.23 dB at ss_cold), because the detector gain falls with temperature.

![Read error over the mismatch set](plots/read_mismatch.png)

Signed read error of each of the 30 mismatch samples at tt, with the mean and 3 sigma (run S, extracted core).

![Two-tone spectrum](plots/spectrum.png)

Output spectrum of the model with two tones at -30 dBm in each mode, 2^16 points, within 100 MHz of each centre (run R, model). The third-order products lie at -83.7 dBm in the low band and -74.9 dBm in the high band, 66 and 56 dB under the tones.

## Tester procedure

The tester reads the gain in each band at one tone and converts the pad voltage with one published slope. The slope and the pedestal are fitted at typical by the slope bench on the extracted core (run S, benches/slope.inc, republished by `make slope`):

| Constant | Value | Unit |
|---|---|---|
| S, slope of the pad voltage against port power | 610.13 | V/W |
| k, pedestal over vdd | 0.25151 | |

The steps are:

1. Power the part with test at 1 and band at 1, and wait at least 10 us after vdd reaches its value.
2. Read the pad (V_off) and vdd.
3. Apply -25 dBm at 0.95 GHz from a 50 ohm source into rfin, with rfout loaded by 50 ohm.
4. Wait at least 0.7 us with up to 10 pF on the pad, or 3 us with up to 100 pF, and read the pad (V_on).
5. Convert the readings to gain, with P_in = 3.162 uW and in dB 10 log10 of the ratio. The specification's procedure uses one reading, gain = (V_on - k vdd) / (S P_in). The two-reading form, gain = (V_on - V_off) / (S P_in), takes the pedestal from the part itself.
6. Remove the tone, set band to 0 and wait at least 10 us.
7. Repeat steps 2 to 5 at 2.0 GHz.

The waits hold at every corner in run S:

| Wait | Stated | Worst in run S | Bench, row |
|---|---|---|---|
| core current and vcas within 1% after power-up | 10 us | 6.34 us (ss_cold, low band) | settle, settle_up_lo, settle_up_hi, settle_up_mid |
| core current and vcas within 1% after a change to the high band | 10 us | 3.07 us (ff_hot, from the low band) | settle, settle_lo_to_hi, settle_mid_to_hi |
| core current and vcas within 1% after a change to the low band | 10 us | 4.03 us (ss_hot, from the high band) | settle, settle_hi_to_lo, settle_mid_to_lo |
| core current and vcas within 1% after a change to the middle mode | 10 us | 2.77 us (ss_cold, from the low band) | settle, settle_lo_to_mid, settle_hi_to_mid |
| pad within 1% after the tone starts, 10 pF | 0.7 us | 0.49 us (tt) | pad_settle, pad_settle |
| pad within 1% after the tone starts, 100 pF | 3 us | 2.15 us (tt) | pad_settle, pad_settle_tester |

The read benches take the same readings from the state that the 10 us wait reaches: each starts from the operating point with test at 1, V_off is averaged over the 50 ns before the tone starts, and V_on over the 50 ns that end 0.7 us after it, with 10 pF on the pad. V_off from the operating point equals V_off 11 us after the supply ramp within 1 uV at all five corners (design notes, section Sign-off time and the read step).

At typical (vdd 1.2 V, 27 C) the pedestal k vdd is 0.3019 V. The expected pad voltage at -25 dBm is 0.3348 V in the low band and 0.3286 V in the high band (run S), which convert to 12.33 dB and 11.42 dB against S21 of 12.44 and 11.43 dB at the band centres.

| Accuracy of the read gain against S21 | 0.95 GHz, one reading | 0.95 GHz, two readings | 2.0 GHz, one reading | 2.0 GHz, two readings | Run |
|---|---|---|---|---|---|
| tt, nominal devices | 0.11 dB (reads low) | 0.11 dB | 0.01 dB (reads low) | 0.01 dB | S |
| ss_hot, nominal devices | 0.52 dB (low) | 0.69 dB | 0.54 dB (low) | 0.70 dB | S |
| ss_cold, nominal devices | 0.97 dB (high) | 0.82 dB | 1.01 dB (high) | 0.87 dB | S |
| ff_cold, nominal devices | 0.35 dB (high) | 0.41 dB | 0.54 dB (high) | 0.63 dB | S |
| ff_hot, nominal devices | 0.92 dB (low) | 0.83 dB | 0.94 dB (low) | 0.84 dB | S |
| tt, worst of 30 samples | 0.62 dB | 0.21 dB | 0.63 dB | 0.12 dB | S |
| ss_hot, worst of 30 samples | 1.34 dB | 0.80 dB | 1.22 dB | 0.73 dB | M |
| ss_hot, signed mean and sigma of 30 samples | -0.59 and 0.38 dB | -0.71 and 0.05 dB | -0.52 and 0.36 dB | -0.63 and 0.05 dB | M |
| ff_hot, worst of 30 samples | 1.82 dB | 0.93 dB | 1.79 dB | 0.89 dB | M |
| ff_hot, signed mean and sigma of 30 samples | -1.00 and 0.42 dB | -0.84 and 0.05 dB | -0.96 and 0.43 dB | -0.80 and 0.05 dB | M |
| ff, 1.08 V, 85 C, bcs, worst of 30 samples | 1.79 dB | 1.21 dB (over 1.0) | 1.99 dB | 1.12 dB (over 1.0) | N |
| ff, 1.08 V, 85 C, bcs, signed mean and sigma of 30 samples | -1.23 and 0.27 dB | -1.13 and 0.05 dB | -1.18 and 0.40 dB | -1.03 and 0.05 dB | N |

The limits are 1.5 dB at typical and 2.5 dB at every corner for one reading (the specification), and 1.0 dB for two readings (project rows). Run M's worst samples are taken from doc/read-mismatch.md, which also gives the mean magnitude plus 3 sigma. Run M was made with the read benches' former step control and the former published slope (S = 593.13 V/W, k = 0.25157), and its ss_hot and ff_hot samples were not rerun; run N reran its crossing, where the read is tightest, on the present benches (all 30 samples over 1.0 dB with two readings at 0.95 GHz and 23 at 2.0 GHz, against 30 and 3 in run M); with the present slope every reading is about 0.12 dB lower for the same pad voltages, and the numerical step moves each figure by a few hundredths of a dB more (design notes, section Sign-off time and the read step). Mismatch was not run at ss_cold and ff_cold. The two-reading error spreads little over the samples, because the pad offset cancels between the readings, and what is left is the corner's own error, mostly the detector's temperature term.

The tester's own tolerances enter the reading as follows. R is the reading above the pedestal, V_on - k vdd.

| Tolerance | One reading | Two readings | From |
|---|---|---|---|
| source level 0.5 dB off | 0.5 dB, one for one | 0.5 dB, one for one | the formula, gain is V / (S P_in) |
| vdd reading 10 mV off | 10 log10(1 + 2.5 mV / R): 0.39 dB at tt, 0.53 dB at ff_hot in the high band | none, vdd is not used | the formula, with R from run S |
| pad load up to 100 pF, with the 3 us wait | under 1% of the reading, 0.04 dB | the same | run S, pad_settle at 100 pF |
| DC load on the pad of 200 kohm or more, to vss or vdd | at most 0.20 mV, 1.0% of the smallest reading (19.2 mV at ff_hot, 2.0 GHz), 0.05 dB | the same | run L, pad_load |
| pad load over 100 pF, or a shorter wait at 100 pF | not characterised | not characterised | |

The buffer takes its DC feedback at the pad, behind the 1.05 kohm isolation resistor, so a meter's DC load costs only the loop gain's share. With 1 Mohm the pad moves at most 0.040 mV to vdd and 0.014 mV to vss (ff_hot, run S). The shift scales as 1/R, and with 200 kohm it is at most 0.20 mV (ff_hot, to vdd), about 1% of the smallest reading, while with 390 kohm it is 0.103 mV (ff_hot, run L). The least DC load on the pad is therefore 200 kohm to either rail. A load to vdd moves the pad about three times as far as one to vss, because it draws that much more current at the pedestal near 0.3 V.

The detector's slope falls as 1/T (design notes, section The detector slope over temperature), and neither procedure corrects it. A tester at a known temperature T may scale S by 300.15 K / (T + 273.15 K), which the detector cell follows within about 0.1 dB from -20 to 85 C. That correction is an estimate from the cell alone and is not part of the signed-off procedure.

## Limits of what was simulated

- The core is extracted with capacitance only. Wire resistance, substrate coupling and the coils' own layout are not modelled, and the coils are lumped models with a Q of exactly 10 at 0.95 and 2.0 GHz.
- The bias block and the buffer are schematics with estimated wire loads between blocks. The middle mode is characterised for its bias only (core current, settling, headroom and the regulator loop); its RF path is not built. Pads, ESD devices, bond wires and the package are not modelled, and the pad load is a plain capacitor.
- The five corners above carry the figures. The 28 crossings outside them (every other combination of ss, ff, sf and fs with each supply end, temperature end and passive side) were run once with each block's shortest bench and the headroom, regulator loop, settling, pad and read benches (run X), one and two readings. Every row held there, the headroom rows among them (least 51.1 mV), except the two-reading read (in run Y, the read benches as they now stand at the 28 crossings: seven cells, worst 1.130 dB at 0.95 GHz and 1.030 dB at 2.0 GHz, both at ff, 1.08 V, 85 C, bcs, against the 1.0 dB project row) and the regulator's loop gain in the low band at ss and sf, 1.08 V, 85 C, bcs (10.3 and 18.4 dB against 20 dB, with 101 and 88 degrees of phase margin), which signoff/pending lists as open. At those two crossings the regulator holds the replica drain within 2 mV of its target with every headroom margin at 50 mV or more, but its rejection is smaller.
- Mismatch was run, 30 samples each with fixed seeds, for the pad offset, the test read, the power and the core current at tt, for the bias and regulator headroom and the regulator loop at ff_hot and ss_cold in each mode, and for the test read at ss_hot and ff_hot (run M, with the read benches' former step control and slope) and at the crossing ff, 1.08 V, 85 C, bcs, where the read is tightest (run N, present benches). The test read was not run over mismatch at ss_cold or ff_cold.
- The resistor corners move rppd and MIM together with the kit's corner files. The pad settling rows use a 200 MHz tone into the detector, not a tone at the band centre through the amplifier.
- S-parameters and stability cover 0.5 to 3 GHz only. Supply rejection and blocking were not simulated. The model's 1 dB compression point is not the part's. On transistors the circuit compresses at its drain at a lower input than the model, whose only large-signal term is its third-order input term, and the part's compression point is not characterised. The linearity at the band edges comes from the model only, from a parameter fit made before the present bias block and buffer (run R).
- Noise comes from .noise at the operating point. The transistor input IP3 was run at tt in the high band only.
- The model's detector runs only at 0.95 GHz in the model bench, and its slope is fitted at each corner. It does not carry the published slope's read error. The model is judged at the band centres only.
