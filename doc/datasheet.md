# gailna datasheet

gailna is a dual-band low-noise amplifier on IHP SG13G2 for a multi-standard receiver. One inductively degenerated cascode on sg13_lv devices covers 0.85 to 1.05 GHz (low band) and 1.85 to 2.15 GHz (high band) from a 1.08 to 1.32 V supply, between -20 and 85 C. The band pin switches a second gate-source capacitor, a second tank capacitor, a second output capacitor and a damping resistor, and it steps the core current about sixfold, so the real part of the input impedance stays between 30 and 50 ohm in both bands. A squaring detector on the output port, a replica pair and a Miller buffer put the output power on a DC pad, so a production tester can read the gain as a DC voltage.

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
                                    detector + replica --det_p, det_n--> buffer ----> pad (10 pF)
                                                                           ^
 band, test --> bias: constant gm on rppd, start-up, band-stepped mirror,  |
                vcas regulator --> vbias, vcas, band_lo, band_hi, test_on -+
```

The coils, the bias block and the buffer sit outside the drawn core, and the bias block and the buffer are schematic cells.

![Drawn core](gailna_core_layout.png)

The layout picture is drawn from build/layout/gailna_core.gds by `make layout-png`.

## Pins

| Pin | Kind | Function |
|---|---|---|
| rfin | RF input | 50 ohm source, DC-blocked on chip by C_IN |
| rfout | RF output | drives a 50 ohm load through C_OUT (and C_OUT2 in the low band) |
| pad | DC output | test reading into 10 pF, pulled low when test is 0 |
| band | static CMOS input | 1 selects the low band, 0 the high band |
| test | static CMOS input | 1 turns the detector buffer on |
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | |

## Modes

| band | test | Mode | Gate bank | Load bank | Core current, tt | pad |
|---|---|---|---|---|---|---|
| 1 | 0 | low band | Cex2 in | CD2 and C_OUT2 in, R1 out | 10.32 mA | pulled low |
| 1 | 1 | low band, test read | Cex2 in | CD2 and C_OUT2 in, R1 out | 10.32 mA | k vdd + S P_out |
| 0 | 0 | high band | Cex2 out | CD2 and C_OUT2 out, R1 in | 1.61 mA | pulled low |
| 0 | 1 | high band, test read | Cex2 out | CD2 and C_OUT2 out, R1 in | 1.61 mA | k vdd + S P_out |

The core currents are the startup bench's readings 20 us after a supply ramp from a zero state (run S, extracted). Both pins are static. They may be changed while the part is powered, and the settling times after such a change are given under the tester procedure.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.08 | 1.2 | 1.32 | V |
| Temperature | -20 | 27 | 85 | C |
| Source and load impedance | | 50 | | ohm |
| Pad load, as simulated | | 10 | | pF |
| Tone for the test read | | -25 | | dBm |

The characteristics below are given at four corners. Passive corners move with the process.

| Corner | MOS | vdd (V) | Temperature (C) | rppd and MIM |
|---|---|---|---|---|
| tt | typical | 1.2 | 27 | typical |
| ss_hot | slow | 1.08 | 85 | wcs |
| ss_cold | slow | 1.08 | -20 | wcs |
| ff_cold | fast | 1.32 | -20 | bcs |

## Electrical characteristics

Typ is the tt corner, and min and max are taken over the four corners. "Extracted" means the drawn core through its capacitance-only extraction, with the bias block, the buffer and the coils as schematics. The signoff tool prints "schematic" in its netlist column for these runs because the bias block and the buffer have no layout. "Model" means the Verilog-A model (model/gailna.va) with the parameters that the model bench fitted at that corner. The runs are listed under Runs.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Netlist | Run |
|---|---|---|---|---|---|---|---|---|
| S21, lowest in band | 0.85 to 1.05 GHz, band 1 | 10.55 | 12.17 | 13.42 | dB | at least 8 | extracted | S |
| S21, lowest in band | 1.85 to 2.15 GHz, band 0 | 9.91 | 10.66 | 10.66 | dB | at least 8 | extracted | S |
| S21 at the band centre | 0.95 GHz, band 1 | 11.20 | 12.75 | 13.89 | dB | | extracted | S |
| S21 at the band centre | 2.0 GHz, band 0 | 11.22 | 11.54 | 11.54 | dB | | extracted | S |
| S11, highest in band | 0.85 to 1.05 GHz, band 1 | -12.63 | -12.52 | -11.88 | dB | at most -8 | extracted | S |
| S11, highest in band | 1.85 to 2.15 GHz, band 0 | -12.69 | -11.31 | -10.12 | dB | at most -8 | extracted | S |
| Re(Zin) | 0.95 GHz, band 1 | 32.6 | 35.6 | 38.3 | ohm | | extracted | S |
| Re(Zin) | 2.0 GHz, band 0 | 45.2 | 46.7 | 48.0 | ohm | | extracted | S |
| S22, highest in band | 0.85 to 1.05 GHz, band 1 | -5.13 | -4.92 | -4.60 | dB | | extracted | S |
| S22, highest in band | 1.85 to 2.15 GHz, band 0 | -7.23 | -4.87 | -3.27 | dB | | extracted | S |
| Rollett mu, lowest | 0.5 to 3 GHz, band 1 | 1.18 | 1.21 | 1.27 | | | extracted | S |
| Rollett mu, lowest | 0.5 to 3 GHz, band 0 | 1.008 | 1.009 | 1.010 | | | extracted | S |
| Noise figure | 0.95 GHz, band 1 | 1.41 | 1.98 | 2.92 | dB | at most 4.5 | extracted | S |
| Noise figure | 2.0 GHz, band 0 | 1.78 | 2.10 | 2.50 | dB | at most 4.5 (3.5 at tt) | extracted | S |
| Input IP3 | -30 dBm tones at 1.99 and 2.01 GHz, band 0 | | -2.00 | | dBm | at least -10 at tt | extracted | S |
| Input IP3 | -30 dBm tones 50 MHz apart at 2.0 GHz, band 0 | -2.97 | -1.93 | -1.44 | dBm | | model | S |
| Input IP3 | -30 dBm tones 50 MHz apart at 0.95 GHz, band 1 | 1.17 | 3.05 | 3.05 | dBm | | model | S |
| Input P1dB | 0.85 to 1.05 GHz, band 1 | -6.72 | -5.84 | -4.93 | dBm | | model, tt | R |
| Input P1dB | 1.85 to 2.15 GHz, band 0 | -11.71 | -10.89 | -9.97 | dBm | | model, tt | R |
| Supply power | band 1, test 0 | 8.53 | 12.81 | 15.01 | mW | at most 14 at tt | extracted | S (typ), C (min, max) |
| Core current | band 1, 20 us after power-up | 7.64 | 10.32 | 10.99 | mA | at least 1 | extracted | S |
| Core current | band 0, 20 us after power-up | 1.17 | 1.61 | 1.71 | mA | | extracted | S |
| Start-up branch current | band 1, 20 us after power-up | 0.16 | 0.30 | 0.51 | uA | | extracted | S |
| Gain from power-up, worse band | -30 dBm tones, band switched both ways | 11.14 | 11.51 | 11.51 | dB | at least 8 | extracted | S |
| Buffer phase margin | into 10 pF, test 1 | 56.0 | 59.2 | 63.5 | deg | at least 45 | extracted | S |
| vcas regulator phase margin | each band | 63.7 | 65.9 (band 1), 69.3 (band 0) | 75.6 | deg | at least 45 | extracted | S |
| vcas regulator loop gain | each band, 10 Hz | 23.3 | 28.8 (band 1), 29.4 (band 0) | 30.3 | dB | | extracted | S |
| Pad offset, sigma | zero input, test 1, 30 samples at tt | | 1.83 | | mV | at most 3 at tt | extracted | S |
| Pad voltage at -25 dBm | 0.95 GHz, band 1, test 1 | 0.2367 | 0.2741 | 0.3140 | V | | extracted | S |
| Pad voltage at -25 dBm | 2.0 GHz, band 0, test 1 | 0.2367 | 0.2669 | 0.2944 | V | | extracted | S |
| Read error, magnitude | 0.95 GHz, nominal devices | 0.10 | 0.10 | 0.99 | dB | at most 1.5 at tt, 2.5 at every corner | extracted | S |
| Read error, magnitude | 2.0 GHz, nominal devices | 0.09 | 0.09 | 1.00 | dB | at most 1.5 at tt, 2.5 at every corner | extracted | S |
| Read error, worst of 30 samples | 0.95 GHz, tt and ss_hot | | 0.69 | 1.71 | dB | at most 1.5 at tt (project row) | extracted | S (tt), M (ss_hot) |
| Read error, worst of 30 samples | 2.0 GHz, tt and ss_hot | | 0.78 | 1.74 | dB | at most 1.5 at tt (project row) | extracted | S (tt), M (ss_hot) |
| Model S21 less transistor S21, magnitude | 0.95 GHz, band 1 | 0.0003 | 0.0003 | 0.0003 | dB | at most 0.5 | model against extracted | S |
| Model S21 less transistor S21, magnitude | 2.0 GHz, band 0 | 0.0011 | 0.0011 | 0.0063 | dB | at most 0.5 | model against extracted | S |
| Detector slope of the model | fitted at each corner from a 0.95 GHz run | 521 | 596 | 733 | V/W | | model | S |

The power limit of the specification holds at typical only. At ff_cold the low band takes 15.01 mW, with the supply at 1.32 V and the core at 10.99 mA. The model matches the transistor S21 so closely at the centres because its gain is fitted there, and its NF equals the transistor NF at each centre by construction of its noise source. The model's detector slope moves with the corner as the transistors' does, while the tester uses the one slope published at typical, so the read error at the corners comes from the transistor runs above.

## Runs

| Run | Command | Netlist | CPU time |
|---|---|---|---|
| S | `make signoff`, which runs `signoff run signoff/gailna.toml` at the four corners with 30 mismatch samples at tt, the model bench at each corner and the slope bench at tt | extracted core, model | 189 minutes of CPU (user time of make signoff) |
| M | `make read-mismatch`, read_lo and read_hi with 30 samples at ss_hot (doc/read-mismatch.md) | extracted core | 115 minutes |
| R | `make model-records`, model bench at tt, then two-tone, compression and 2^16-point spectra on the model (doc/model-records.md) | model | 11 minutes |
| P | `make plots`, S-parameter runs at the four corners and the NF sweeps (plots/plots.toml) | extracted core | 1 minute |
| C | `signoff sim signoff/gailna.toml sp_lo sp_hi nf_lo nf_hi pm vcas_pm startup headroom power --corner tt,ss_hot,ss_cold,ff_cold -j 2`, on the first buffer; only its power figures are used here, and the buffer is off with test at 0 | extracted core | 4 min 53 s for the whole command |
| T | settling of the core current after each event, a deck outside the repository at the four corners (design notes, section Whole-circuit bench) | schematic | |

## Curves

![S21 and S11 over the four corners](plots/sparams.png)

S21 (solid) and S11 (dashed) over 0.5 to 3 GHz in each mode, at the four corners, with the band shaded and the limits of the specification drawn over each band (run P, extracted core).

![Noise figure over each band](plots/nf.png)

Noise figure over 0.75 to 1.15 GHz in the low band and 1.75 to 2.25 GHz in the high band, at the four corners, from .noise with a noiseless source and load (plots/nf_lo_sweep.sp and plots/nf_hi_sweep.sp in run P, extracted core). At the band centres the sweep reads the same figures as the nf benches of run S.

![Detector transfer](plots/detector.png)

Pad voltage against port power at 0.95 and 2.0 GHz, with the published line k vdd + S P (slope bench of run S, extracted core, tt). The shaded span is the port power of a -25 dBm tone for S21 of 9.5 to 15.5 dB. The slope bench reaches 59 uW, and the highest reading of run S, in the low band at ff_cold, lies near 78 uW, beyond the fitted points.

![Read error at each corner](plots/read_corners.png)

Magnitude of the read gain less S21 at the band centre, at -25 dBm with nominal devices, against the limits of 1.5 dB at typical and 2.5 dB at every corner (run S, extracted core). The reading is low at ss_hot (10.50 against 11.20 dB at 0.95 GHz) and high at ss_cold (12.32 against 11.34 dB), because the detector gain falls with temperature.

![Read error over the mismatch set](plots/read_mismatch.png)

Signed read error of each of the 30 mismatch samples at tt, with the mean and 3 sigma (run S, extracted core).

![Two-tone spectrum](plots/spectrum.png)

Output spectrum of the model with two tones at -30 dBm in each mode, 2^16 points, within 100 MHz of each centre (run R, model). The third-order products lie at -83.7 dBm in the low band and -74.9 dBm in the high band, 66 and 56 dB under the tones.

## Tester procedure

The tester reads the gain in each band at one tone and converts the pad voltage with one published slope. The slope and the pedestal are fitted at typical by the slope bench on the extracted core (run S, benches/slope.inc, republished by `make slope`):

| Constant | Value | Unit |
|---|---|---|
| S, slope of the pad voltage against port power | 591.88 | V/W |
| k, pedestal over vdd | 0.19972 | |

The steps are:

1. Power the part with test at 1 and band at 1. Wait at least 10 us after vdd reaches its value. The core current settles to 1% within 3.32 us in the low band and 4.12 us in the high band (worst corner ss_cold, 0.3% within 3.96 and 4.86 us, run T), and the startup bench reads the same core current at 10 and 20 us within 2% at every corner (run S).
2. Apply -25 dBm at 0.95 GHz from a 50 ohm source into rfin, with rfout loaded by 50 ohm.
3. Wait 1 us and read the pad and vdd. The read benches average the pad over 0.55 to 0.6 us after the tone starts, and in three cases compared on runs held to 1 us, the reading over 0.9 to 1.0 us differed from it by 0.04 dB or less (design notes, section Test read over mismatch).
4. Convert the reading to gain, gain = (V_pad - k vdd) / (S P_in), with P_in = 3.162 uW, and in dB 10 log10 of that ratio.
5. Set band to 0 and wait at least 10 us. The core current settles to 1% within 3.57 us after a change to the high band (ss_cold) and within 3.55 us after a change to the low band (ss_hot), run T.
6. Repeat steps 2 to 4 at 2.0 GHz.

At typical (vdd 1.2 V, 27 C) the pedestal k vdd is 0.2397 V. The expected pad voltage at -25 dBm is 0.2741 V in the low band and 0.2669 V in the high band (run S), which convert to 12.65 dB and 11.63 dB against S21 of 12.75 and 11.54 dB at the band centres.

| Accuracy of the read gain against S21 | 0.95 GHz | 2.0 GHz | Limit | Run |
|---|---|---|---|---|
| at typical, nominal devices | 0.10 dB | 0.09 dB | 1.5 dB | S |
| ss_hot, nominal devices | 0.71 dB (reads low) | 0.75 dB (reads low) | 2.5 dB | S |
| ss_cold, nominal devices | 0.99 dB (reads high) | 1.00 dB (reads high) | 2.5 dB | S |
| ff_cold, nominal devices | 0.41 dB (reads high) | 0.75 dB (reads high) | 2.5 dB | S |
| typical, 3 sigma of mismatch about the mean | 0.90 dB | 0.93 dB | 1.5 dB | S, 30 samples |
| ss_hot, 3 sigma of mismatch about the mean | 2.03 dB | 2.00 dB | 2.5 dB | M, 30 samples |

At typical the signed error over the 30 samples has a mean of -0.16 dB and a sigma of 0.24 dB at 0.95 GHz, and a mean of 0.01 dB and a sigma of 0.31 dB at 2.0 GHz. At ss_hot the readings above the pedestal are only 16 to 27 mV, so the same pad offset costs more, and the mean is -0.85 dB with a sigma of 0.39 dB in both bands. Mismatch was not run at ss_cold and ff_cold. Taken with the sigma of ss_hot, 3 sigma there would come to about 2.2 dB at ss_cold, which is an estimate and not a run.

## Limits of what was simulated

- The core is extracted with capacitance only. Wire resistance, substrate coupling and the coils' own layout are not modelled, and the coils are lumped models with a Q of exactly 10 at 0.95 and 2.0 GHz.
- The bias block and the buffer are schematics with estimated wire loads between blocks. Pads, ESD devices, bond wires and the package are not modelled.
- The four corners above carry the figures. Four crossings outside them (slow and cold at 1.32 V, fast and hot at 1.08 V, and the passives set against the transistors) were run once with each block's shortest bench on the first buffer (`make crossings`, whose last table is kept beside its configuration). There the nominal pad offset read -3.42 mV at ff, 85 C and 1.08 V, outside the plus or minus 3 mV that the crossings hold it to, and the read error 1.91 dB at 0.95 GHz and 1.99 dB at 2.0 GHz. The crossings were not rerun with the present buffer and slope.
- Mismatch was run for the pad offset and the test read at tt and for the test read at ss_hot, 30 samples each with fixed seeds.
- S-parameters and stability cover 0.5 to 3 GHz only. Supply rejection and blocking were not simulated. The 1 dB compression point and the linearity at the band edges come from the model only.
- Noise comes from .noise at the operating point. The transistor input IP3 was run at tt in the high band only.
- The read benches take the pad 3.55 us after the supply ramp ends, which is shorter than the 4.12 us that the core current takes to settle to 1% in the high band at ss_cold. The tester waits longer than was simulated.
- The settling times of the tester procedure come from a schematic deck that is not in the repository (run T).
- The model's detector runs only at 0.95 GHz in the model bench, and its slope is fitted at each corner. It does not carry the published slope's read error.
