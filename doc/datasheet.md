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

The core currents are the startup bench's readings 20 us after a supply ramp from a zero state (run R1, extracted). Both pins are static. They may be changed while the part is powered, and the settling times after such a change are given under the tester procedure.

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

Typ is the tt corner, and min and max are taken over the four corners. "Extracted" means the drawn core through its capacitance-only extraction, with the bias block, the buffer and the coils as schematics. The signoff tool prints "schematic" in its netlist column for these runs because the bias block and the buffer have no layout. No figure comes from the model yet.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Netlist | Run |
|---|---|---|---|---|---|---|---|---|
| S21, lowest in band | 0.85 to 1.05 GHz, band 1 | 10.55 | 12.17 | 13.42 | dB | at least 8 | extracted | R1 |
| S21, lowest in band | 1.85 to 2.15 GHz, band 0 | 9.91 | 10.66 | 10.66 | dB | at least 8 | extracted | R1 |
| S21 at the band centre | 0.95 GHz, band 1 | 11.20 | 12.75 | 13.89 | dB | | extracted | R1 |
| S21 at the band centre | 2.0 GHz, band 0 | 11.22 | 11.54 | 11.54 | dB | | extracted | R1 |
| S11, highest in band | 0.85 to 1.05 GHz, band 1 | -12.63 | -12.52 | -11.88 | dB | at most -8 | extracted | R1 |
| S11, highest in band | 1.85 to 2.15 GHz, band 0 | -12.69 | -11.31 | -10.12 | dB | at most -8 | extracted | R1 |
| Re(Zin) | 0.95 GHz, band 1 | 32.6 | 35.6 | 38.3 | ohm | | extracted | R1 |
| Re(Zin) | 2.0 GHz, band 0 | 45.2 | 46.7 | 48.0 | ohm | | extracted | R1 |
| S22, highest in band | 0.85 to 1.05 GHz, band 1 | -5.13 | -4.92 | -4.60 | dB | | extracted | R1 |
| S22, highest in band | 1.85 to 2.15 GHz, band 0 | -7.23 | -4.87 | -3.27 | dB | | extracted | R1 |
| Rollett mu, lowest | 0.5 to 3 GHz, band 1 | 1.18 | 1.21 | 1.27 | | | extracted | R1 |
| Rollett mu, lowest | 0.5 to 3 GHz, band 0 | 1.008 | 1.009 | 1.010 | | | extracted | R1 |
| Noise figure | 0.95 GHz, band 1 | 1.41 | 1.98 | 2.92 | dB | at most 4.5 | extracted | R1 |
| Noise figure | 2.0 GHz, band 0 | 1.78 | 2.10 | 2.50 | dB | at most 4.5 (3.5 at tt) | extracted | R1 |
| Input IP3 | -30 dBm tones at 1.99 and 2.01 GHz, band 0 | | -7.02 | | dBm | at least -10 at tt | extracted | R3 |
| Input IP3 | band 1 | | not run | | dBm | | | |
| Two-tone spectrum | both bands | | not yet run | | | | model | |
| Supply power | band 1, test 0 | 8.53 | 12.81 | 15.01 | mW | at most 14 at tt | extracted | R1 |
| Core current | band 1, 20 us after power-up | 7.64 | 10.32 | 10.99 | mA | at least 1 | extracted | R1 |
| Core current | band 0, 20 us after power-up | 1.17 | 1.61 | 1.71 | mA | | extracted | R1 |
| Start-up branch current | band 1, 20 us after power-up | 0.16 | 0.30 | 0.51 | uA | | extracted | R1 |
| Gain from power-up, worse band | -30 dBm tones, band switched both ways | 11.14 | 11.51 | 11.51 | dB | at least 8 | extracted | R2 |
| Buffer phase margin | into 10 pF, test 1 | 62.4 | 67.4 | 72.2 | deg | at least 45 | extracted | R1 |
| vcas regulator phase margin | each band | 63.7 | 65.9 (band 1), 69.3 (band 0) | 75.6 | deg | at least 45 | extracted | R1 |
| vcas regulator loop gain | each band, 10 Hz | 23.3 | 28.8 (band 1), 29.4 (band 0) | 30.3 | dB | | extracted | R1 |
| Pad offset, sigma | zero input, test 1, 30 samples at tt | | 1.84 | | mV | at most 3 at tt | extracted | R4 |
| Pad offset, samples | zero input, test 1, 30 samples at tt | -4.13 | | 4.19 | mV | | extracted | R4 |
| Pad voltage at -25 dBm | 0.95 GHz, band 1, test 1 | 0.2370 | 0.2741 | 0.3138 | V | | extracted | R2 |
| Pad voltage at -25 dBm | 2.0 GHz, band 0, test 1 | 0.2371 | 0.2669 | 0.2943 | V | | extracted | R2 |
| Read error, magnitude | 0.95 GHz, nominal devices | 0.10 | 0.41 | 0.96 | dB | at most 1.5 at tt, 2.5 at every corner | extracted | R2 |
| Read error, magnitude | 2.0 GHz, nominal devices | 0.21 | 0.21 | 0.97 | dB | at most 1.5 at tt, 2.5 at every corner | extracted | R2 |
| Read error at 3 sigma of mismatch | both bands, tt | | not yet run | | dB | | extracted | |
| Model S21 against transistors | 0.95 and 2.0 GHz | | not yet run | | dB | at most 0.5 | model | |
| Model NF, IIP3 and slope | | | not yet run | | | | model | |

The power limit of the specification holds at typical only. At ff_cold the low band takes 15.01 mW, with the supply at 1.32 V and the core at 10.99 mA.

## Runs

Runs R1 to R5 were made on the circuit as committed with this datasheet, from the project's root after `make layout`. R6 and R7 are earlier runs, named as the design notes name them.

| Run | Command | Netlist | CPU time |
|---|---|---|---|
| R1 | `signoff sim signoff/gailna.toml sp_lo sp_hi nf_lo nf_hi pm vcas_pm startup headroom power --corner tt,ss_hot,ss_cold,ff_cold -j 2 --out build/signoff/sheet_short` | extracted core | 4 min 53 s |
| R2 | `signoff sim signoff/gailna.toml read_lo read_hi func --corner tt,ss_hot,ss_cold,ff_cold -j 2 --out build/signoff/sheet_long` | extracted core | 33 min 43 s |
| R3 | `signoff sim signoff/gailna.toml iip3 --corner tt -j 2 --out build/signoff/sheet_iip3` | extracted core | 2 min 40 s |
| R4 | `signoff sim signoff/gailna.toml offset --corner tt -j 2 --out build/signoff/sheet_offset` | extracted core | 4 min 36 s |
| R5 | `make plots` (S-parameter and NF sweeps, below) | extracted core | 1 min 8 s |
| R6 | `make slope`, detector-only runs of the schematic detector and buffer at tt | schematic | |
| R7 | settling of the core current after each event, a deck outside the repository at the four corners (design notes, section Whole-circuit bench) | schematic | |

## Curves

![S21 and S11 over the four corners](plots/sparams.png)

S21 (solid) and S11 (dashed) over 0.5 to 3 GHz in each mode, at the four corners, with the band shaded and the limits of the specification drawn over each band. The curves are the sp_lo and sp_hi benches of run R5 (extracted core), drawn by tools/plots.py.

![Noise figure over each band](plots/nf.png)

Noise figure over 0.75 to 1.15 GHz in the low band and 1.75 to 2.25 GHz in the high band, at the four corners, from .noise with a noiseless source and load (plots/nf_lo_sweep.sp and plots/nf_hi_sweep.sp in run R5, extracted core). The markers are the limit of 4.5 dB and the stretch of 3.5 dB at 2.0 GHz. At the band centres the sweep reads the same figures as the nf benches of run R1.

![Read error at each corner](plots/read_corners.png)

Magnitude of the read gain minus S21 at the band centre, at -25 dBm with nominal devices, against the limits of 1.5 dB at typical and 2.5 dB at every corner. The bars are the read rows of run R2 (extracted core), drawn by `make plots PLOTS=read_corners PLOT_ARGS="--values build/signoff/sheet_long/spec/values.csv"`. The reading is low at ss_hot (10.24 against 11.20 dB at 0.95 GHz) and high at ss_cold (12.05 against 11.34 dB).

The following curves are not drawn yet. tools/plots.py fails on each until its input exists.

| Plot | Input | Command |
|---|---|---|
| detector transfer in both bands, pad voltage against port power with the published line | build/slope/points.txt of the slope run on the extracted core | `make plots PLOTS=detector` |
| read error over the mismatch set at tt | build/signoff/read30, one post.log a sample | `make plots PLOTS=read_mismatch` |
| two-tone spectrum in each band | build/model/spectrum_lo.txt and spectrum_hi.txt of the model records | `make plots PLOTS=spectrum` |

## Tester procedure

The tester reads the gain in each band at one tone and converts the pad voltage with one published slope. The slope and the pedestal are fitted at typical by the slope run (R6, benches/slope.inc):

| Constant | Value | Unit |
|---|---|---|
| S, slope of the pad voltage against port power | 630.4445 | V/W |
| k, pedestal over vdd | 0.1998758 | |

The steps are:

1. Power the part with test at 1 and band at 1. Wait at least 10 us after vdd reaches its value. The core current settles to 1% within 3.32 us in the low band and 4.12 us in the high band (worst corner ss_cold, 0.3% within 3.96 and 4.86 us, run R7), and the startup bench reads the same core current at 10 and 20 us within 0.001% at every corner (R1).
2. Apply -25 dBm at 0.95 GHz from a 50 ohm source into rfin, with rfout loaded by 50 ohm.
3. Wait 1 us and read the pad and vdd. The read benches average the pad over 0.9 to 1.0 us after the tone starts.
4. Convert the reading to gain, gain = (V_pad - k vdd) / (S P_in), with P_in = 3.162 uW, and in dB 10 log10 of that ratio.
5. Set band to 0 and wait at least 10 us. The core current settles to 1% within 3.57 us after a change to the high band (ss_cold) and within 3.55 us after a change to the low band (ss_hot), run R7.
6. Repeat steps 2 to 4 at 2.0 GHz.

At typical (vdd 1.2 V, 27 C) the pedestal k vdd is 0.2399 V. The expected pad voltage at -25 dBm is 0.2741 V in the low band and 0.2669 V in the high band (R2), which convert to 12.34 dB and 11.33 dB against S21 of 12.75 and 11.54 dB at the band centres.

| Accuracy of the read gain against S21 | 0.95 GHz | 2.0 GHz | Limit |
|---|---|---|---|
| at typical, nominal devices (R2) | 0.41 dB | 0.21 dB | 1.5 dB |
| worst of the four corners, nominal devices (R2) | 0.96 dB (ss_hot) | 0.97 dB (ss_hot) | 2.5 dB |
| at 3 sigma of mismatch, typical | not yet run | not yet run | |

The pad offset of 1.84 mV sigma at typical (R4) sits on a reading of 34.2 mV above the pedestal in the low band and 27.1 mV in the high band (R2), so mismatch alone moves the high-band reading by about 0.3 dB at one sigma. At ss_hot the readings are 21.1 and 21.3 mV above the pedestal. This is an estimate from the offset run and not a read over the mismatch set, which has not been run yet.

## Limits of what was simulated

- The core is extracted with capacitance only. Wire resistance, substrate coupling and the coils' own layout are not modelled, and the coils are lumped models with a Q of exactly 10 at 0.95 and 2.0 GHz.
- The bias block and the buffer are schematics with estimated wire loads between blocks. Pads, ESD devices, bond wires and the package are not modelled.
- The four corners above carry the figures. Four crossings outside them (slow and cold at 1.32 V, fast and hot at 1.08 V, and the passives set against the transistors) were run once with each block's shortest bench (`make crossings`, whose last table is kept beside its configuration). There the nominal pad offset reads -3.42 mV at ff, 85 C and 1.08 V, outside the plus or minus 3 mV that the crossings hold it to, and the read error is 1.91 dB at 0.95 GHz and 1.99 dB at 2.0 GHz.
- Mismatch was run for the pad offset alone (30 samples with fixed seeds at tt). The read rows use nominal devices.
- S-parameters and stability cover 0.5 to 3 GHz only. Supply rejection, blocking and the 1 dB compression point were not simulated.
- Noise comes from .noise at the operating point. The input IP3 was run at tt in the high band only.
- The published slope was fitted on the schematic detector and buffer at tt, not on the extracted core.
- The read benches take the pad 3.9 us after the supply ramp ends, which is shorter than the 4.12 us that the core current takes to settle to 1% in the high band at ss_cold. The tester waits longer than was simulated.
- The settling times of the tester procedure come from a schematic deck that is not in the repository (R7).
- The Verilog-A model is not built, so no figure here comes from a model.
