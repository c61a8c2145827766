# Design notes

Each entry is a design failure met while the first cut was built, with its cause and its fix. Figures come from schematic runs. Where a run is a design sweep rather than a committed bench, it is named as such: the sweeps drove lna_input and lna_tank with the coils and ideal vbias and vcas sources at tt, through ngspice's S-parameter analysis.

## Input match and gain

- **Low-band real part of 27 ohm with a 5 pF C_IN.** C_IN sits in series with the gate and is part of the low-band resonance, so the gate-source capacitance had to grow to 3.7 pF and gm LS/C fell. Fix: C_IN is 40 pF (eight 5 pF MIM units), which puts it out of the real part (design sweep, tt).
- **High-band S21 of 8.4 dB at the centre with LD 6 nH and R1 1.3 kohm.** The damping resistor and the coil loss set the drain load near 260 ohm, and the tank resonated below the band. Fix: LD 10 nH, R1 13 kohm, C_OUT 0.38 pF, CD1 40 fF, so the drain parasitics tune the tank and the drain sees about 1 kohm (design sweep, tt: 9.3 dB lowest, 10.8 dB at 2.0 GHz). On the whole circuit the detector load and the bias moved the gain peak below 2.0 GHz and left the input 6 ohm inductive, so LD went to 9.5 nH and Cex1 to 45 fF (sp_hi at tt: 9.24 dB lowest).
- **Low-band real part of 24 to 31 ohm at 10 mA with vcas at 0.85 V.** The cascode left M1's drain near 0.2 V, at the edge of triode, which costs gm and output resistance. A smaller cascode made it worse. Fix: vcas near 0.95 V at 10 mA and M2 kept at 200 um (design sweep, tt: 35.8 ohm).
- **Real part out of balance between bands with a ninefold current step.** With 10 mA and 0.9 mA the high band sat at 46 to 48 ohm and the low band at 32 to 34 ohm, because M1's gm/Id rises at low current and the low-band gate capacitance is five times the high band's, not 4.4. Fix: LS 1.3 nH, LG 7.7 nH, M1 440 um, and a step of about 12 (10 mA and 0.8 mA). The design sweep over the four corners with the current held at its nominal value gave 32.7 to 39.3 ohm in the low band and 43.2 to 45.9 ohm in the high band.
- **Fixed C_OUT in the low band.** With C_OUT alone the low-band drain load is too high and too narrow: S21 read 0.3 dB at 0.85 GHz and 6.6 dB at 1.05 GHz (design sweep with the SW3 gate held low, tt). Fix: C_OUT2 of 4.0 pF is switched in parallel with C_OUT in the low band, its switch SW3 on the rfout side where the swing is smallest (12.3 dB lowest, 13.3 dB at 0.95 GHz).

## Bias block

These come from lna_bias runs at the four corners with copies of M1 and M2 as its load (start-up, headroom and band-switch decks outside the repository).

- **No headroom for a diode-stack vcas.** vcas must sit near 1.0 V at ss and 1.08 V in the low band. Fix: a shunt regulator holds the replica drain (mir_d) at an I R target, stepped with the band.
- **Start-up deadlock with the loop cascodes on vcas.** vcas stayed low, gm_gate floated to vdd and a sense on gm_gate released the kick. Fix: the loop cascodes have their own bias (gm_cas), and the kick senses a PMOS copy of the loop current.
- **vcas held low during the supply ramp.** The regulator pair split its tail with both inputs near 0 V. Fix: xsucas holds vcas at vdd until the loop runs.
- **Start-up branch at 1.1 to 1.7 uA.** A 0.3/10 um PMOS pull-up drew too much. Fix: a stack of eight long NMOS, 0.16 to 0.52 uA.
- **Current step short of its target.** Nine switched units gave 8.2 where 9 was planned, because the LS loss and M2 move M1 away from the mirror device. Fix: unit count raised, and later set to 14 for the step of about 12.5 that the input match needs.
- **Core current moved 5.6 to 6.3% over the supply range.** Fix: PMOS units at l = 3 um and the loop cascodes at 0.5 and 1 um (3.6% and 4.3%).
- **Timestep too small on gm_pgate during the ramp.** Fix: a 1 um long injector and 96 fF on su_sense and su_kick.
- **Headroom misses of 13 to 50 mV on xgmc2, xmirn and xgmc1.** Fixed by wider loop PMOS units, a higher low-band regulator target and a shorter gm_cas divider. The vcas pull-up xcasu still runs in triode in the low band at ss (listed in signoff/pending).

## Detector and buffer

These come from lna_det and lna_buf runs with the bias block (decks outside the repository) and from benches/pm.sp and benches/slope.sp.

- **Buffer phase margin of 20 degrees.** The mirror and input-pair capacitances put poles near 2 MHz. Fix: a wider pair in weak inversion, 0.5 pF across the feedback resistance and a larger Miller capacitor (pm bench at tt: 60.8 degrees).
- **Systematic pad offset of 5 mV.** The load mirror's drains sat at 0.36 and 0.25 V. Fix: a 35 kohm rppd level shift in the diode branch.
- **Load mirror adding 0.47 mV of input sigma.** Its gm was close to the pair's. Fix: 20 um of length as two stacked 10 um devices.
- **Squaring pair compressing 9% at 100 mV and -20 C.** Fix: the partner device is 1.25 times the RF device, which cancels the next term.
- **Slope bench biased by its own time steps.** Steps chosen by truncation error alone read the detector average 4% low, and a 1 ns step sampled the 2 GHz tone only at its zero crossings. Fix: two quadrature pace sources at 0.55 of the tone, a fine source over the read window and trapezoidal integration. The read benches use the same step control, so the slope and the reading are taken alike.

## Benches

- **Read bench at 9.5 minutes of CPU.** A 20 ps maximum step over the whole 9 us run cost 450,000 steps. Fix: the tone starts at 4 us, the pad settles by 5.3 us, and pace sources hold the step only while the tone is on.
- **S21 of -70 dB in the read bench.** The operating point took the supply's PWL value at time zero. Fix: the supply and band sources carry their DC values for the S21 run.
- **Start-up branch current read with the tt resistance.** The sense resistor's value was fixed at 9.83 kohm, which read 12% low at ff_cold. Fix: the deck takes the corner's rppd sheet resistance (startup at ff_cold: 0.51 uA, under the 1 uA row).
- **func tone windows under eight samples a period.** Truncation-error steps left 66 ps gaps at 2 GHz, which meas::tone refuses. Fix: trtol = 1 in func, which shortens steps only while a tone is on. The iip3 bench used it too until it moved to a fixed step.
- **IIP3 at 2.0 GHz read 5 dB low from the integration step.** With gear and trtol = 1 the step (2 to 21 ps) followed the tones, and its error added products of its own. The bench read -7.02 dBm at tt (IM3 -46.7 dBc), and -13.6 dBm with the tones at -35 dBm, where its IM3 rose to -43 dBc while a true third-order product sits 10 dB further below the tones. A later read (100 ns windows up to 4.45 us) gave -6.86 to -6.97 dBm, trapezoidal integration with the same control -4.7 dBm, and the pace sources of read_hi (13 to 49 ps) -8.3 dBm. On a fixed step from the operating point the method no longer matters: trapezoidal reads -3.89, -2.00 and -2.02 dBm at 25, 12.5 and 5 ps, gear -2.13 dBm at 12.5 ps. The 25 ps step was the one of the model bench's level run, whose model gave -3.83 dBm (see Model). Fix: trapezoidal integration on a fixed 12.5 ps step from the operating point, read over 300 to 400 ns after the tones start. The bench now reads -2.00 dBm at tt with a tone gain of 11.58 dB against 11.54 dB of S21 (177 s of CPU), and -2.58 dBm at -35 dBm. Figures are on the extracted core, from `signoff sim` for the bench as it was and as it is, and from hand runs of copies of its deck (not committed) for the rest.

## High-band gain margin

We put the plate and routing estimates into the schematic first: 30 fF of routing on g and d, the Cex2 plate (14 fF) on its switch node, the CD2, C_OUT2 and C_OUT plates (5, 19 and 2 fF) on their own nodes, and the C_IN plates (190 fF) on lg_out. With them the first cut read 7.62 dB of s21_hi at ss_cold and 7.82 dB at ss_hot. The figures in this section come from a design sweep, which runs sp_hi and sp_lo at the four locked corners on the schematic, with the same decks and meas/sp.tcl as signoff, on copies of the cells.

What limits the high band:

- Gm at match. At the input resonance the stage gives Gm = R_gm / (w LS (Rs + Re(Zin))), where R_gm = gm LS / C is the part of Re(Zin) that comes from M1. With LS at 1.3 nH and about 30 of the 44 ohm from gm, Gm is near 20 mS at 2.0 GHz. The rest of Re(Zin) is the loss of LG and LS (11.3 ohm for 9 nH at Q 10), which sits in the denominator and costs gain as well as noise. The input Q is only about 1.2, so the gate voltage falls by 1.5 dB from 1.85 to 2.15 GHz.
- The drain load is set by the coil. LD's parallel loss at Q 10 is about 1.2 kohm for 9.5 nH at 2 GHz, and R1, the two 20 kohm lift resistors and the port seen through C_OUT sit across it. A probe deck with a sense source at M2's drain read a peak load of 410 to 430 ohm, with the tank resonating at 2.2 GHz (tt) to 2.1 GHz (ss_cold). The tank sits above the band on purpose to balance the falling input, so the product peaks near 10.2 dB at tt and the band edges sit 1.2 to 1.5 dB lower.
- The cascode node. At 0.8 mA M2 has gm of 14 mS against about 0.45 pF at M1's drain, so a few tenths of a dB are lost there at 2 GHz, and M2's drain capacitance is a large part of the tank capacitance.

Attempts, with the lowest s21_hi over the four corners:

1. Less damping. The lift resistors of CD2 and C_OUT2 at 100 kohm gave 7.51 dB, and R1 at 130 kohm gave 5.60 dB, because the band narrowed faster than the peak rose. Not kept.
2. More current in the high band. Gm at match grows with gm while Re(Zin) stays inside its window, since M1's gate capacitance also grows in moderate inversion. With 1.25, 1.5 and 1.75 times the mirror unit the lowest s21_hi was 8.60, 9.21 and 9.37 dB, with Re(Zin) up to 46.6, 48.0 and 48.7 ohm. We kept 1.5 units (a half unit added beside xmirp0): 9.43 dB, Re(Zin) 46.3 to 48.5 ohm, M1 at 1.22 mA at tt and 0.88 mA at ss_cold. The low band gains 3.6% of current, and the power bench reads 13.24 mW at tt.
3. Smaller band switches. SW2 and SW3 at half width took about 50 fF off the drain but cost the low band 0.6 dB through their on-resistance (s21_lo 10.12 dB), and the high band gained nothing once retuned. Not kept.
4. Tank retune. A grid of LD (8.5 to 10 nH) against CD1 (24 to 100 fF) found the best balance of the four corners at LD 9.25 nH with CD1 at 32 fF: s21_hi 9.79 dB at ss_cold, 9.96 at ss_hot, 10.03 at ff_cold and 10.86 at tt, Re(Zin) 44.7 to 47.4 ohm. More CD1 with a smaller LD costs gain, because the coil's parallel loss falls with its inductance.

The design as kept holds 1.79 dB of margin on s21_hi on the schematic with the estimates. `signoff sim` of sp_hi and sp_lo gives s21_hi_centre 11.23 to 11.79 dB, so that project row is met now, and nf_hi at 1.82 to 2.54 dB.

## Drawn core and the retune after extraction

The drawn core (layout/gailna_core.tcl, `make layout`) is judged in every row through its extracted netlist with capacitance only. With the schematic tuning (LD 9.25 nH, 1.5 units) the extracted core read 7.52 dB of s21_hi at ss_cold and 50.3 to 51.0 ohm of Re(Zin) in the high band (design sweep on the extracted netlist). The extraction put about 140 fF more on the drain node than the schematic without estimates: the core_cap bench reads 745 fF at tt against 607 fF (`signoff sim signoff/gailna_core.toml core_cap`, extracted and `--schematic`). The largest pieces are the Metal1 finger coupling of M2 (36 fF from d to dm1), the CD2 and C_OUT2 bottom plates (27 fF each, against our 5 and 19 fF estimates) and 19 fF from d to the substrate. M1's own finger coupling puts 77 fF from s to dm1, which raises the high-band Re(Zin). Running the extracted devices with every coupling capacitor removed gave 9.36 dB, so the devices split into 5 um fingers are not the cause.

Attempts on the extracted netlist, lowest s21_hi over the four corners:

1. CD1 removed and LD at 8.5 to 9.25 nH: 8.15 to 8.77 dB, short of the 0.5 dB margin. Not kept.
2. 1.75 and 2 units in the high band with LD 8.5 nH: 9.43 and 9.97 dB, Re(Zin) up to 47.5 and 48.5 ohm.
3. Two units in the high band and one switched unit fewer (14 units in the low band), LD 8.0 nH, CD1 kept at 32 fF: 9.90 dB at ss_cold, 9.92 at ss_hot, 10.05 at ff_cold and 10.66 at tt, Re(Zin) 45.1 to 47.9 ohm, S11 at most -10.1 dB. This is the design as kept. The low band keeps its current within 3% (power 12.82 mW at tt), and M1 runs at 1.61 mA at tt and 1.17 mA at ss_cold in the high band.

The drawn core holds 1.9 dB of margin on s21_hi, and signoff/gailna_core.toml holds its drain capacitance to 800 fF, the most that LD at 8 nH tunes before the high band loses that margin.

## Bias block, second pass

- **Regulator loop gain of 0.75 dB at ss_hot in the low band.** The PMOS pull-up had 81 mV across it and ran in triode, because vcas must sit within about 80 mV of vdd there. Fix: a 690 kohm rppd pull-up with a shunt, the pair's difference current driving a diode that carries only the shunt current, so the loop has one slow node at vcas, and a low-band target 4% lower. vcas_pm reads 63.5 to 75.5 degrees and 23.3 to 30.3 dB of loop gain in both bands at the four corners.
- **Resistor pull-up with the old diode load gave 16 dB at ss_hot.** The output conductance of the lv NMOS mirror set the gain. Fix: a 12/6 um mirror.
- **A 0.3/10 um shunt diode pushed the pair's output device out of saturation in the high band.** Fix: 0.5/6 um, which holds cas_ref between 0.23 and 0.44 V.
- **Buffer load stack 7 mV above saturation at ss_hot.** Fix: one 12/10 um device a side with a 10 um level shift.
- **Buffer output device 39 mV above saturation at ss_hot.** Its drain sits at the pedestal, vdd/6 or 179 mV, and its saturation voltage does not fall below about 128 mV at 85 C at any width. Fix: the pedestal divider is one unit against four, so k is near 0.2, and the slope was refitted (`make slope`: S = 630.4 V/W, k = 0.19988). The headroom bench now reads at least 57 mV on the bias loop, 60 mV on the regulator and 69 mV on the buffer at the four corners, schematic bias and buffer with the extracted core.

## Whole-circuit bench

- **func read the high band before the bias had settled at ss_cold (8.40 dB against 9.46 dB of S21).** Fix: one burst after each event, with the band switched both ways. We measured the settling of the core current after each event with a deck of our own at the four corners (schematic, not committed at the time; benches/settle.sp now does this at every corner, see Operating range). The worst times to 1% and to 0.3% are 4.12 and 4.86 us after the end of a 1 us supply ramp in the high band (ss_cold), 3.32 and 3.96 us in the low band (ss_cold), 3.55 and 4.23 us after a change to the low band (ss_hot), and 3.57 and 4.29 us after a change to the high band (ss_cold). Each func burst starts at least 1.4 times the 1% time after its event.
- **Computed measures failed in func.** In ngspice 45 a `.meas ... param=` line fails on its second evaluation after a tran run from .control. Fix: control-mode meas with .csparam for the burst times.

## Schematic against extracted

The README gives each locked row on the extracted core (`signoff run signoff/gailna.toml`) beside the same benches on the schematic core (`signoff sim --schematic`, which carries no wire or plate loads). The differences above 0.2 dB:

- **s21_hi, 9.91 dB extracted against 7.84 dB schematic (worst corners ss_cold and ff_cold).** LD at 8 nH is tuned with the drawn drain node, which carries about 140 fF more than the schematic. Without it the tank resonates above the band, and the fast corner, whose MIMs are smallest, loses its upper edge. S21 at 2.0 GHz and main_function follow it (9.71 against 11.41 dB at ff_cold, and 9.78 against 11.14 dB).
- **s11_hi, -10.12 dB extracted against -12.78 dB schematic.** M1's finger coupling puts 77 fF from s to dm1 and 12 fF from g to s, which raise Re(Zin) in the high band from 44.6 to 45.6 ohm on the schematic to 45.2 to 48.0 ohm, and move the input resonance.
- **s11_lo, -12.52 against -13.61 dB at tt.** The C_IN bottom plates put 217 fF on lg_out in the drawn core, which the schematic lacks.
- **nf_hi, 2.50 against 2.27 dB at ss_hot.** The higher Re(Zin) and the extra capacitance on g and dm1 take gain from M1's drain current ahead of the cascode, so the load and bias noise count for more.
- **Read error at 2.0 GHz, 0.77 against 1.53 dB at ss_cold.** The read error moves with the port level at the detector, which follows the high-band gain.
- **Offset sigma, 1.84 against 2.33 mV at tt.** The extracted detector pairs are separate finger devices, each with its own mismatch draw, so the 30 samples are different draws from the same distribution, and a 30-sample sigma has about 13% spread of its own.

## Crossings

`make crossings` runs each block's shortest bench (sp_lo and sp_hi for the input stage and load bank, startup, settle and headroom for the bias, pm, pad_settle, offset and the two read benches for the detector and buffer) on the extracted core at 28 crossings outside the locked corners: every combination of ss, ff, sf and fs with 1.08 or 1.32 V, -20 or 85 C and bcs or wcs passives that the five corners leave out. Its configuration is crossings/crossings.toml, outside signoff/, so CI does not run it, and crossings/results.md with crossings/values.csv holds its last table. The read benches are defined once in benches/read.toml, which the crossings and the sign-off configuration both include, so the read windows cannot drift apart again.

- **The crossings could not read the pad.** The crossings' own copy of the read benches read the pad over 5.3 to 5.5 us, after the shortened read benches had ended at 4.6 us, so meas::mean failed and no read row was judged. The figures quoted from that configuration (-3.42 mV of nominal offset and 1.91 / 1.99 dB of read error at ff, 85 C and 1.08 V) belonged to the first buffer. Fix: the shared benches/read.toml.
- **Test read at ff, 85 C and 1.08 V on the first buffer** (2.78 dB at 0.95 GHz and 5.73 dB at 2.0 GHz). The buffer alone read -20 mV of offset there with its inputs tied, because the output device's gate fell with temperature while the fixed level shift of the load mirror did not. That was mended in the second pass and the corner is now the locked ff_hot.

The last run (`make crossings` on the design as committed, 3 jobs) met every row at every crossing. The least figures:

| Row | Least or greatest | Crossing |
|---|---|---|
| s21_lo, s21_hi | 10.67 dB, 9.82 dB | sf, 1.08 V, 85 C, wcs; fs, 1.08 V, -20 C, wcs |
| s11_lo, s11_hi | -11.64 dB, -9.99 dB | ss, 1.32 V, -20 C, bcs; ff, 1.08 V, -20 C, bcs |
| Re(Zin) | 32.0 to 47.8 ohm | ss, 1.32 V, -20 C, wcs; sf, 1.08 V, -20 C, wcs |
| headroom, bias loop and regulator | 53.4 mV (xcasb) | sf, 1.08 V, -20 C, wcs, high band |
| headroom, buffer / load | 53.7 mV / 77.8 mV | ff, 1.08 V, 85 C, bcs; ff, 1.32 V, 85 C, wcs |
| settling after power-up / to high band / to low band | 4.63 / 3.87 / 3.26 us | sf, 1.08 V, -20 C, wcs; ff, 1.32 V, 85 C, wcs |
| buffer phase margin, 10 pF / 100 pF | 55.7 / 67.4 deg | sf, 1.32 V, 85 C, bcs; ff, 1.32 V, 85 C, bcs |
| pad settling, 10 pF / 100 pF | 0.601 / 2.600 us | sf, 1.08 V, 85 C, wcs; ff, 1.32 V, 85 C, wcs |
| nominal pad offset | -1.19 mV | ff, 1.32 V, 85 C, bcs |
| read error, one reading, 0.95 / 2.0 GHz | 1.22 / 1.08 dB | ff, 1.08 V, 85 C, bcs; ss, 1.32 V, -20 C, wcs |
| start-up core current, low / high band | 7.88 / 1.21 mA | ss, 1.32 V, -20 C, wcs |

The crossings hold the one-reading read rows only. The two-reading figures are printed by the same read benches (err_two_db in each run's post.log) but no crossing row judges them.

## Bench CPU time

CPU seconds of one ngspice run at tt on one thread with the extracted core. The read, model and slope figures come from the runs named in their own sections below, and the others from reruns of the decks that `signoff run signoff/gailna.toml` wrote.

| Bench | CPU s | Bench | CPU s |
|---|---|---|---|
| sp_lo | 6.1 | offset (one sample) | 13.3 |
| sp_hi | 8.0 | startup | 17.8 |
| nf_lo | 7.3 | func | 216 |
| nf_hi | 7.1 | read_lo | 66 |
| power | 19.5 | read_hi | 159 |
| pm | 3.0 | iip3 | 177 |
| vcas_pm | 9.9 | headroom | 4.6 |
| model | 248 (83 s of wall time) | slope | 415 (about 220 s of wall time) |
| settle (both band_sel runs) | 53.5 | read_lo, tone 10 us after the ramp | 58 |
| read_hi, tone 10 us after the ramp | 114 | | |

The settle and the later read figures are user times of `signoff sim` with one job at tt, taken with the bias block of the third pass and the tone held 0.6 us. The read benches now hold the tone 0.7 us, which was not timed on its own. The extracted core holds 284 devices (each finger of M1, M2 and the detector pairs is its own device) and 233 parasitic capacitors, and sp_lo, power and pm take 5.5, 8.5 and 2.5 times their CPU time on the first cut's schematic (1.1, 2.3 and 1.2 s there). The read benches end 0.6 us after their tone starts, and func holds three 60 ns bursts.

- **Sign-off run near 30 minutes of wall time.** With 30 samples of each read bench, `make signoff` took 189 minutes of CPU, and the slope bench, started last and run one band after the other, added 6 minutes of its own at the end. The planted faults then ran one after another for 7 minutes, most of it the model bench at the four corners. The read samples alone take about 95 minutes of CPU. A shorter tone does not help, because at 0.4 us the pad still reads 0.35 dB low at ss_hot and 0.29 dB low at ss_cold (same runs, read 0.2 us earlier), and KLU gave the same CPU time on read_hi (156 s both ways, one run each). Fix: the slope bench and the model bench run their long transients in parallel, each ngspice on one thread in a folder of its own, and the slope rows come first among the project rows, so the slope bench starts with the first benches. At tt the model bench now takes 83 s of wall time and the slope bench about 220 s, with the same figures (`signoff sim signoff/gailna.toml model slope --corner tt -j 2`). `bash .ci/run` on a clean clone then took 22 min 42 s of wall time and 152 minutes of CPU on 8 cores, of which the spec step of signoff/gailna.toml took 1157 s and the three faults 175 s.
- **The reading above V_0 spans 18.5 to 72.7 mV at tt** for 53 to 106 mV at rfout, short of the 25 to 100 mV that the offset budget assumed (slope runs of benches/slope.sp at tt, schematic, on the first buffer). The buffer gain is close to its ceiling, and the detector gives about 2.3 V per V squared at rfout. The read rows are met, and the weakest reading carries more mismatch error than planned.

## Model

The Verilog-A model (model/gailna.va) is a series R, L, C at rfin whose capacitor voltage drives gm vsat tanh(v/vsat) into a parallel R, L, C at rfout, with a white input noise voltage in series, one parameter set for each band selected by a tanh of the band pin, and a detector that puts k vdd + S P_out on the pad through a pole and a second-order pair. The model bench (`tclsh model/bench.tcl`, bench model in signoff/gailna.toml) runs S-parameters, noise, two tones stepped through -30, -26 and -22 dBm, and a detector run on the whole amplifier with the extracted core, fits the parameters with model/fit.py, and then runs the compiled model at the same corner.

Figures from the model bench, `signoff sim signoff/gailna.toml model --corner CORNER -j 2 --out build/signoff/model_CORNER`, extracted core with schematic bias, buffer and coils:

| Corner | err_lo_db | err_hi_db | S21 lo (dB) | S21 hi (dB) | NF lo (dB) | NF hi (dB) | IIP3 lo (dBm) | IIP3 hi (dBm) | S (V/W) | k | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.0003 | 0.0011 | 12.75 | 11.54 | 1.98 | 2.10 | 3.05 | -1.93 | 599 | 0.1997 | 247 |
| ss_hot | 0.0003 | 0.0032 | 11.20 | 11.25 | 2.92 | 2.50 | 2.94 | -1.69 | 473 | 0.1998 | 213 |
| ss_cold | 0.0003 | 0.0025 | 11.34 | 11.22 | 2.12 | 1.96 | 1.17 | -2.97 | 690 | 0.2011 | 247 |
| ff_cold | 0.0003 | 0.0063 | 13.89 | 11.40 | 1.41 | 1.78 | 2.49 | -1.44 | 692 | 0.1996 | 245 |

CPU is the user time of the whole `signoff sim` on one thread, extraction included. It moves by about 10% between repeated runs on a shared machine. At tt the command took 248 s of wall time, of which the high-band level run took 86 s and the detector run 88 s.

- **Input fit with a negative L.** The least-squares columns in omega and 1/omega differ by about 10^19, so the solver dropped one of them. Fix: both columns are taken against the band centre.
- **The high band expands before it compresses.** A single tone stepped from -30 to -12 dBm read +0.08 dB at -20 dBm and -0.91 dB at -12 dBm (tt), which tanh fits only to 0.19 dB rms. Fix: the third-order term comes from two tones 50 MHz apart at -30 dBm, and the next level must show the products growing by 2 to 4 dB per dB. All frequencies sit on a 25 MHz grid and are read over 40 ns, so no tone leaks into a product.
- **Detector step from a 400 ns run.** The pad rises after about 80 ns and overshoots by 2% near 600 ns, so a single pole fitted to 400 ns put the step at 43 mV against about 20 mV. A 1.2 us run at tt (176 s of CPU, outside the bench) settled at 19.73 mV. Fix: the bench runs 600 ns at ten steps a period, takes the step from the mean over the last 100 ns (19.96 mV on the same data), and fits the shape as a pole ahead of a second-order pair (160 ns, 1.8 MHz, damping 0.5 at tt).
- **Model IIP3 1.8 dB under the transistors at 2.0 GHz.** The iip3 bench read -7.0 dBm at tt from its variable gear step, and on a fixed step the transistors read -2.00 dBm (see the IIP3 bullet under Benches). The model read -3.83 dBm because its third-order term came from a level run on a 25 ps step (1/20 of the centre period), and that step reads -3.89 dBm on the iip3 bench's circuit. Fix: the level run's step is 1/40 of the centre period (12.5 ps at 2.0 GHz), and the model now reads -1.93 dBm at tt, 0.07 dB above the transistors. On this step the high-band products grow 2.3 to 2.6 dB per dB from -30 to -26 dBm across the four corners, inside the 2 to 4 dB window of the fit.

The planted fault tests/faults/ld_6nh.patch enters LD as 6 nH. On a patched copy the model bench reads model_s21_hi of 7.33 dB at tt, 7.80 dB at ss_hot, 7.50 dB at ss_cold and 6.61 dB at ff_cold, against the 8 dB row, and err_hi_db stays under 0.01 dB, so the model follows the transistors there too.

`make model-records` refits at tt and runs the model records into doc/model-records.md (two-tone IIP3 and 1 dB compression at the band edges and centres, and a 2^16-point spectrum in each mode). The last run took 650 s of CPU, of which about 400 s came after the bench. At 2.0 GHz the records read the same -1.93 dBm as the bench at tt, against -3.83 dBm on the old 25 ps level run.

## Test read over mismatch

The read rows were judged on nominal devices, while real parts carry the pad offset. Before this pass the reading above V_0 was 27 mV in the high band at tt and 15 mV at ss_hot, against a pad offset sigma of 1.84 mV (`signoff sim signoff/gailna.toml offset --corner tt --samples 30`, extracted core), so the read over the mismatch set is now a project row at tt in each band and a recorded run at ss_hot. Figures below come from the extracted core with the schematic bias block and buffer, unless a note names a schematic run.

- **The detector pairs, not the buffer, set most of the pad offset.** det_p - det_n reads 0.33 mV sigma, which made the buffer look like the main source. With the loop closed, det_p and det_n sit halfway along equal resistors between the detector sources and the buffer inputs, so they show half the detector's own offset. The offset of the source nodes (src_det - src_rep) is 0.65 mV sigma, and it reaches the pad with the buffer gain of 2.8 (1.8 mV), against 0.29 mV of buffer input offset with a noise gain of 3.8 (1.1 mV). These are operating points of 30 seeds on the schematic core, split by a regression of the pad on both differences (decks outside the repository). Raising the buffer gain therefore raises the reading and the offset nearly alike. A gain of 4 (18.7 kohm in place of the second 50 kohm input unit) lifted the reading 45% and the offset sigma 37%, to 2.53 mV (`signoff sim ... offset --corner tt --samples 30`, extracted core), and it put the pair capacitance on the detector's filter node, which slowed the pad at ss_hot. A load mirror of four times the area took the schematic sigma from 2.31 to 2.03 mV and the phase margin to 48 degrees. Neither was kept. Fix: none in the buffer. The reading over the offset can grow materially only at the detector, by larger replica devices (the replica pair is not bound by the port load, and four times its area takes the detector share down about 20%) or by more detector gain, both in the drawn core.
- **Slow tail of the pad.** On the first buffer the pad overshot 2% and came back with a time constant near 140 ns, because the loop crossed over at 1.1 MHz, below the pole that the 0.49 pF across the feedback resistance and the input-pair capacitance leave in the signal path. A current step into the detector source showed 2.0% of the step still to go at 600 ns at tt and -5.5% at ss_hot (decks outside the repository, schematic detector). Fix: a 10 uA tail, 40 uA in the output stage, a 1.35 pF Miller capacitor and a 2.6 kohm zero resistor, which put the crossover at 1.7 to 2.7 MHz over the corners. The same step now has under 0.3% to go at 600 ns at every corner.
- **Read benches at 204 and 284 s of CPU.** Fix: the tone runs 0.6 us and the pad is read over its last 50 ns. On the same waveforms the pad over 4.55 to 4.6 us and over 4.9 to 5.0 us differ by +0.010 dB in the high band at tt, -0.039 dB in the high band at ss_hot and +0.002 dB in the low band at ss_hot (runs of the former 1 us decks with this buffer, read over both windows). At ss_hot the port power itself still rises 0.75% over that time, a slow response of the LNA's bias to the tone that the tester sees as well. The fine source now runs at twice the tone, which still gives eight samples a period in the tone window. A looser reltol (1e-3) halved the CPU time and read the detector 9% low, and a slower pace source changed nothing, so both stay.
- **Published slope fitted on the schematic.** The slope bench refits S and k on the netlist as signed off: the whole amplifier with the extracted core is driven at -29 and -25 dBm in each band, with the pedestal read before the tone, and the port power comes from the tone at rfout. The fit gives S = 591.88 V/W and k = 0.19972 with 0.32 mV rms residual, 6.5% below the published 630.44 V/W. The high band alone would give 606 V/W and the low band 585 V/W. benches/slope.inc was republished from that run by the publishing step of `make slope` (meas/slope.tcl on its points file).

- **Read error over the mismatch set.** The project rows read_lo_mismatch and read_hi_mismatch hold every one of 30 samples at tt to 1.5 dB. `signoff sim signoff/gailna.toml read_lo read_hi --corner tt --samples 30 -j 3 --out build/signoff/read30` read a worst error of 0.685 dB at 0.95 GHz (sample 4) and 0.778 dB at 2.0 GHz (sample 30), with signed errors of -0.685 to +0.432 dB and -0.641 to +0.778 dB. The reading above V_0 spans 28.6 to 42.3 mV and 22.2 to 34.3 mV over the samples. The nominal read error dropped from 0.41 and 0.21 dB (1 us read benches and the first buffer, extracted core) to 0.10 and 0.09 dB at tt, and from 0.96 and 0.97 dB to 0.71 and 0.75 dB at ss_hot, mostly from the refitted slope. `make read-mismatch` (ss_hot, 30 samples, doc/read-mismatch.md, 115 minutes of CPU on four cores) read a worst error of 1.71 dB at 0.95 GHz and 1.74 dB at 2.0 GHz against 2.5 dB there, both on sample 4, with a mean signed error of -0.85 dB and a sigma of 0.39 dB in each band. The readings above V_0 at ss_hot are 16 to 27 mV. The sign-off run (`make signoff`) gave the same worst errors at tt as the run above, and 3 sigma about the mean of 0.90 dB at 0.95 GHz and 0.93 dB at 2.0 GHz.

The rows that the buffer touches, after the change (extracted core, `signoff sim` at each corner):

| Row | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| offset, sigma of 30 samples (mV) | 1.83 | | | |
| buffer_pm (deg) | 59.2 | 62.1 | 63.5 | 56.0 |
| headroom_buffer (mV) | 102.8 | 63.7 | 109.1 | 112.2 |
| headroom_buffer_load (mV) | 102.8 | 79.1 | 165.6 | 112.2 |
| headroom_bias (mV) | 74.1 | 60.4 | 57.5 | 69.4 |
| headroom_regulator (mV) | 93.2 | 60.4 | 112.5 | 73.9 |
| read_lo, nominal (dB) | 0.103 | 0.708 | 0.985 | 0.407 |
| read_hi, nominal (dB) | 0.087 | 0.747 | 0.998 | 0.753 |
| bias_startup (mA) | 10.32 | 9.59 | 7.64 | 10.99 |
| startup_branch (uA) | 0.30 | 0.16 | 0.23 | 0.51 |
| power_lo (mW) | 12.81 | | | |

Every startup row, including the high-band and test-0 runs, is met at each corner. The phase margin was 67.4 degrees at tt on the first buffer. The largest reading, in the low band at ff_cold, is 50 mV above V_0 and puts the pad at 0.314 V. That only widens xmout's margin of 148 mV at the pedestal and leaves xmsrc 1.0 V, so the pad stays well inside the buffer's linear range. At ss_cold the reading is about 1.0 dB high in both bands, against 0.77 dB at 2.0 GHz with the schematic slope.

CPU seconds of one run on one thread (wall time of runs three at a time, extracted core):

| Bench | Before | After |
|---|---|---|
| read_lo at tt | 204 | 66 (61 to 90 over 31 runs) |
| read_hi at tt | 284 | 159 (131 to 194 over 31 runs) |
| read_lo at ss_hot | | about 70 |
| slope at tt, both bands | | 415 |

read_hi stays above the 90 s aim. Its 20,000 time points at about 29 ps cost 10 ms each, and a shorter tone would leave the pad short of its final value at ss_hot.

## Operating range

A fifth locked corner, ff_hot (fast devices, 1.08 V, 85 C, wcs passives), joins the four. It is where the bias loop, the regulator and the buffer have the least room, because every threshold is lowest while the I R targets of the bias block are highest, and where the detector reads least above its pedestal. The crossings (crossings/crossings.toml) now hold every combination of process (ss, ff, sf, fs), supply end, temperature end and passive side that the locked corners leave out, 28 in all, and each runs the headroom, settling and read benches. Figures in this section are on the extracted core with the schematic bias block, buffer and coils, from `signoff sim` of the named bench at the named corners unless a bullet says otherwise.

### Bias block, third pass

At ff_hot the first two passes read -75 mV of headroom in the bias loop and 13 to 38 mV in the regulator (`signoff sim signoff/gailna.toml headroom --corner ff_hot --at band_sel=0,1`).

- **Cascoded diode of the constant-gm loop.** xgmn1's gate sat at 0.34 V at ff_hot, and xgmc1 stood between that gate and gm_d1 (0.237 V), so it had 0.103 V against a saturation voltage of 0.181 V. Two saturated devices need about 0.44 V under one Vgs, and Vgs is lowest exactly where gm_casr, an I R of the loop's PTAT current, is highest. Making xgmn1 a plain diode does not work either, because holding gm_d2 near gm_gate then leaves xgmc2 30 mV at ss_cold (Vgs 0.515 V and Vsg 0.535 V against 1.08 V). Fix: the diode closes through a level shift. xgmp1 feeds gm_top, an 85 kohm rppd (xgml, with 0.6 pF across it) drops 0.14 to 0.17 V to gm_gate, and a 1/8 copy of xgmn1 (xgms) draws the shift current, which a 1/8 PMOS unit returns. xgmc1 went from -75 to +89 mV at ff_hot.
- **Cascoded diode of the M1 mirror.** In the high band at ff_hot vbias is 0.377 V, less than xmirn's saturation voltage (0.212 V) plus any cascode's (0.13 to 0.15 V) plus margins. A plain diode moves xmirn's Vds from the drain target (0.22 to 0.32 V) to vbias, and at l = 0.13 um that changes M1's current by 15 to 55% over the corners. Fix: the same level shift (xmirl 55 kohm, 0.09 to 0.15 V, with xmirs and a 1/8 unit), so xmirc stays the replica of M2 with its gate on vcas and mir_d still follows M1's drain. xmirsw is three times wider to leave the switched units their room.
- **Regulator load diode at 40 mV.** At l = 6 um the lv NMOS threshold is 0.094 V at ff_hot. Fix: 4.5/3 um, with about the same output resistance.
- **xcasm squeezed by cas_ref.** cas_ref was the Vgs of a low-threshold 0.5/6 um diode at about 100 nA. Fix: xcasd and xcass at 0.3/0.13 um, whose higher threshold lifts cas_ref above xcasm's saturation voltage.
- **Regulator tail.** A PMOS tail needs about 0.25 V, and cas_tail reaches 0.84 V at 1.08 V, hot and bcs, while xcasb is squeezed in the high band at sf and cold. Fix: a 26 kohm rppd tail, whose current falls when the tail node is high, and a W/L 2 pair. It has no saturation voltage and is held to no headroom row, as for the vcas pull-up. A W/L 1 pair at l = 4 um cost 8 dB of loop gain and was not kept.
- **Hand-run decks at the wrong supply.** signoff writes the corner's .param lines after .endc, so a copy of a run deck cut at .control runs at the deck's own 1.2 V. Operating points for this section were read from copies that keep those lines.

The limiting device of each group at each locked corner, as printed by the headroom bench (mV, high band / low band):

| Corner | Bias loop | Regulator |
|---|---|---|
| tt | 77.8 xgmn2 / 77.9 xgmn2 | 143.6 xcasb / 181.5 xcasmd |
| ss_hot | 69.8 xgmn2 / 69.9 xgmn2 | 130.9 xcasb / 150.2 xcasmd |
| ss_cold | 68.7 xgmn2 / 62.4 xmirn | 76.4 xcasb / 160.2 xcasb |
| ff_cold | 86.1 xgmn2 / 76.8 xmirn | 144.5 xcasb / 195.7 xcasmd |
| ff_hot | 62.0 xmirc / 71.1 xcasm | 90.9 xcasmd / 71.1 xcasm |

- xgmn2's Vds is set by gm_casr, which follows its own saturation voltage over temperature, so it keeps 70 to 86 mV everywhere.
- xmirn limits at ss_cold in the low band: the drain target is an I R of the PTAT loop current (0.23 V at -20 C), while M1's current density holds the saturation voltage at 0.172 V.
- xmirc limits at ff_hot in the high band: vbias is lowest there (0.378 V, fast and hot) and the target is highest against its Vgs.
- xcasm limits at ff_hot in the low band, because cas_ref is the Vgs of xcasd at about 80 nA with the lowest threshold.
- xcasb limits in the high band when cold: slow NMOS and the larger shunt current raise cas_ref, while a fast PMOS lowers the tail.
- The rppd corner moves little: the loop current goes as 1/R, so the targets and shifts, which are I R, stay put. The currents, vbias and the PMOS saturation voltages rise at bcs, so the hot bcs crossings at 1.08 V are the ones that squeeze xmirp1 and xcasm.

Over the 28 crossings the least margin is 53.4 mV (xcasb, sf, 1.08 V, -20 C, wcs, high band). The regulator keeps at least 21.8 dB of loop gain (ss_hot, low band) and 86 degrees of phase margin, the core current moved -1.4% at tt (10.18 and 1.59 mA), and the detector and buffer bias currents moved -0.3%.

### Buffer, third pass

- **Load mirror at -4 mV at ff_hot.** xmlb's Vds is xmout's Vgs, which fell to 0.203 V at ff and 85 C with the 40/1 um output device in weak inversion, against 0.209 V of saturation voltage on the W/L 1.2 load. The 7 kohm level shift held xmla's drain 35 mV under its gate as well. Fix: no level shift, a 10/10 um load whose diode keeps 75 mV at ff_hot, and a 10/1 um xmout near the diode's current density, so its Vgs follows the diode's over temperature and process (8 to 35 mV above it, where it was 65 mV below).
- **Short output device at k = 1/5.** A 20/0.2 um xmout gave 66 and 70 mV at ff_hot, but the nominal pad offset spread from -1.0 to +5.2 mV over the corners and crossings. The short weak-inversion device's Vgs falls steeply with temperature while the load diode sits near its zero-TC point, and the 65 to 107 mV Vds difference on the load became pad offset. Fix: the 10/1 um xmout, with the pedestal raised to k = 1/4 (two rppd units against six on each side, the same 276 kohm Thevenin resistance and gain near 2.8) for xmout's room. The nominal offset now spans -1.2 to +1.0 mV over the corners and crossings. S and k were republished by `make slope`: S = 593.13 V/W and k = 0.251565.
- **xmout is the limiting buffer device at four corners.** Its Vds is the pedestal, k vdd, while its saturation voltage rises to about 0.2 V at 85 C, so its margin is least at 1.08 V and hot (65.7 mV at ff_hot, 72.2 mV at ss_hot, 53.2 mV at ff, 1.08 V, 85 C, bcs). At ff_cold xmla limits at 158.9 mV.
- **The pad on a tester.** A probe card and a meter sat directly on the second stage's output, and the loop had 25 degrees with 100 pF. Fix: a 5 kohm rppd (xriso) between the loop output and the pad, with the feedback taken from the inner node, so the loop sees at most a resistor above its crossover. Phase margin is 58.4 degrees or more with 10 pF and 68.3 degrees or more with 100 pF at the five corners (`signoff sim signoff/gailna.toml pm --corner ... --at cload=10p,100p`), and a sweep from 0.5 pF to 1 nF at tt, ff_cold and ss_hot stayed above 62.6 degrees. A 10 mV step at det_p settles at the pad to 0.3% in 0.59 us with 10 pF and 2.90 us with 100 pF, and to 0.1% in 0.83 and 3.43 us (a deck outside the repository on the schematic buffer, tt). A 2 kohm isolation resistor settled 100 pF in 1.1 us but slowed 10 pF to 0.66 us, so 5 kohm was kept.
- **Pad offset sigma rose from 1.83 to 2.16 mV at tt.** With every buffer device's mismatch off it reads 1.56 mV, so the buffer's own share is about 1.49 mV, and with rppd mismatch off 2.01 mV (about 0.79 mV from the resistors, mostly the divider). The higher pedestal scales the divider's mismatch, the divider units are shorter and the load lost area. See the next section for what was done about it.

### Settling and the read benches

The tester procedure waits 10 us after power-up and 10 us after a band change, and the settling times it quoted came from a deck outside the repository. benches/settle.sp now measures them at every corner: it powers up in band_sel from a zero state, changes to the other band 20 us after the ramp and back 20 us later, with test at 1, and meas/settle.tcl takes the last exit of the core current from a band of 1% around its value at the end of each 20 us window. The script fails rather than print a time if the current settles after half the window, still moves by more than 0.25% over the last half, or the band pin is at neither rail. Project rows hold each time to the procedure's 10 us wait.

| Corner | Power-up, low band (us) | Power-up, high band (us) | To the high band (us) | To the low band (us) |
|---|---|---|---|---|
| tt | 2.47 | 3.13 | 2.95 | 1.82 |
| ss_hot | 2.68 | 4.00 | 3.57 | 3.59 |
| ss_cold | 3.35 | 4.17 | 3.60 | 1.79 |
| ff_cold | 1.88 | 2.37 | 2.40 | 1.67 |
| ff_hot | 2.20 | 3.61 | 3.52 | 1.92 |

These are from `signoff sim signoff/gailna.toml settle` on the bias block of the third pass with the second-pass buffer. In the sign-off run S, on the buffer of the third pass, the worst times are 4.86 us after power-up (ss_hot, low band), 3.81 us to the high band (ff_hot) and 3.31 us to the low band (ss_cold), and the 28 crossings read at most 4.63 us.

- **The read was taken before the bias settled.** The read benches raised test at 1.5 us and read the pad 4.55 to 4.6 us into the run, while the core current takes 4.17 us after the ramp to settle to 1% in the high band at ss_cold. Fix: test and band follow the supply, the tone starts 10 us after the ramp as in the procedure, V_off is read over the last 50 ns before the tone and V_on over 0.55 to 0.6 us after it starts. The one-reading error at ss_cold moved from 0.99 and 1.00 dB to 1.01 and 1.14 dB.
- **The pad was not within 1% of its step by 0.6 us at ss_hot.** The pad settling bench (benches/pad_settle.sp, a 10 mV step in series with det_p) read 0.614 us to 1% at ss_hot with 10 pF, so a 0.6 us wait did not hold at every corner. Fix: the read benches hold the tone 0.7 us and read V_on over 0.65 to 0.7 us, and the datasheet's wait after the tone is 0.7 us with up to 10 pF and 3 us with up to 100 pF, each a project row on that bench. The slope bench still holds its first level 0.6 us, which the same bench shows to be within 1% at tt (0.54 us).
- **The extra 7 us before the tone runs on the 5.37 ns step.** read_lo gained about 10 s of CPU at tt (48 to 58 s) and read_hi stayed near 115 s. A 50 ns maximum step saved only 5 to 6 s a run and moved the pad by 50 to 70 uV (0.006 to 0.008 dB), because it changes the step history into the tone, so the step was kept.
- **The pedestal moves with the corner.** At ff_hot the pad without the tone sat at 0.2130 V against a computed k vdd of 0.2157 V, which costs the one-reading conversion up to 0.5 dB there. meas/read.tcl also prints the gain from the two readings, (V_on - V_off) / (S P_in) with the same S, and project rows hold that error to 1.0 dB at every corner with nominal devices and over the 30 samples at tt. Over 30 samples at tt in the low band the two-reading error was at most 0.19 dB against 0.68 dB for one reading (second-pass buffer).

### Pad offset and the weakest reading

The one-reading error of a sample is its nominal error plus 10 log10(1 + offset / reading), so the pad offset costs most where the reading above the pedestal is least: about 20 mV in the high band at ff_hot and 22 mV at ss_hot, against 27 mV at tt.

- **Offset budget split by switching groups off.** Setting mm_ok = 0 on some devices changes the random draws of all the others, so the difference between two such runs is not the share of the group removed. That method had put 0.79 mV on the resistors. Fix: each group is measured with only its own mismatch on, over 60 seeds at the operating point of the offset deck (seeds 1 and 3 reproduce the transient's -1.2705 and -1.8424 mV). Pad sigma with one group on: detector transistors (pairs, tails, gate bias) 1.61 mV, buffer load mirror 0.95 mV, buffer input pair 0.68 mV, divider 0.27 mV, the rest of the buffer 0.07 mV, buffer and detector input resistors 0.03 mV each, bias block 0.01 mV, 1.99 mV with everything on. The offset row itself reads 2.19 mV over its 30 samples (`signoff sim signoff/gailna.toml offset --corner tt --samples 30`).
- **A larger load mirror slows the pad.** At four times the area (20/20 um) the mirror pole drops near the 1.6 to 2.5 MHz crossover, and a current step into the detector source still has -6.7% to go 0.6 us after it at ss_hot (-0.8% as built). At twice the area it is -2.2%, which costs about as much read error as the offset it saves. Degeneration is ruled out by the mirror's 74 mV of headroom at ff_hot. Not kept.
- **A larger input pair slows the pad.** Twice the area, with xcff scaled to match, doubles the gate capacitance on the buffer inputs and leaves +12.8% of the step at 0.6 us. Not kept.
- **Wider divider units** would take 0.27 mV of a 1.99 mV total down by half, about 0.02 mV, for four times their area and capacitance. Not tried.

The settling checks above used a step deck outside the repository at the five corners, and the sigmas of the rejected sizes are scaled from the budget, not simulated. With no buffer offset at all, the detector's 1.61 mV would still leave the worst ff_hot sample near 1.7 dB, so what is left to gain lies in the drawn detector (replica and squaring pair area, or conversion gain) and in the slope's temperature term, not in the buffer. The replica pair is not bound by the port load, and four times its area would take the detector share down by about 20%; it was not drawn in this pass.

`make read-mismatch` (run M of the README, 30 samples each at ss_hot and ff_hot on the design as it then stood, doc/read-mismatch.md at that time) read a worst one-reading error of 1.62 and 1.57 dB at ss_hot and 1.93 and 2.04 dB at ff_hot (0.95 and 2.0 GHz), every sample inside the 2.5 dB aim, with readings of 15.6 to 28.6 mV above the pedestal. The worst two-reading samples read 0.79, 0.72, 0.94 and 0.92 dB, with a sigma of about 0.05 dB, because the offset cancels between the readings. The sign-off run S read 2.19 mV of offset sigma, 0.84 and 0.85 dB as the worst one-reading samples at tt and 0.23 and 0.20 dB as the worst two-reading samples.

### The detector slope over temperature

The detector's output is the common-source shift of a weak-inversion pair, about (w1 / (w1 + w2)) v^2 / (4 n Ut) with w1 / (w1 + w2) = 80/180, so its slope falls as 1/T and does not depend on the tail current. On the detector cell alone (tt models, an ideal tail current, a 60 mV tone at 2 GHz, a deck outside the repository) the slope of det_p - det_n reads:

| Tail current | -20 C (V/V^2) | 27 C (V/V^2) | 85 C (V/V^2) |
|---|---|---|---|
| 5 uA | 2.817 | 2.398 | 2.007 |
| 10 uA | 2.748 | 2.355 | 1.985 |
| 20 uA | 2.545 | 2.203 | 1.870 |
| 30 uA | 2.328 | 2.028 | 1.728 |

At 10 uA that is +0.67 dB at -20 C and -0.74 dB at 85 C against 27 C, close to pure 1/T (+0.74 and -0.77 dB). Splitting the nominal two-reading error of each corner into that temperature term and the rest (LNA transient gain against S21, -0.06 to +0.07 dB, and the remainder) showed the hot corners to be almost all temperature: ss_hot read -0.70 / -0.63 dB (0.95 / 2.0 GHz) and ff_hot -0.84 / -0.81 dB, with a process and passive remainder of about 0.1 dB. The cold corners carry 0.1 to 0.3 dB more: ss_cold read +0.80 / +0.93 dB and ff_cold +0.40 / +0.77 dB. These are runs of read_lo and read_hi on the bias block of the third pass and the buffer of the third pass with the 0.6 us tone.

- **The detector's bias cannot hold it.** The PMOS half unit gives the pairs 5 to 10 uA over the corners, which moves the slope by about 2%. Moderate inversion only lowers the slope: holding it flat would need about 50 uA at -20 C, 30 uA at 27 C and 5 uA or less at 85 C, a tenfold current falling at about 2.2% per kelvin, and the slope would then follow the process as well. This route was left at the analysis.
- **Attempt: a gain tilted with temperature.** The buffer's feedback resistance was made 0.8 rsil (+3100 ppm/K) and 0.2 rppd, four 38 kohm rsil units a side between a divider tap and the pair input, with the divider cut to 25.5 kohm units for a 38 kohm Thevenin resistance, and the input resistor xr1p a 21 kohm rhigh (-2300 ppm/K), 0.3 of the input resistance with the detector's 49 kohm rppd. The gain stayed about 2.8 and its tilt came to about +3000 ppm/K. Because the kit's corners move the three sheets together, the ratio stays within 0.1 dB of typical at the bcs and wcs corners at 27 C. With the slope republished (S = 600.57 V/W, k = 0.25118) the nominal two-reading errors were 0.13 / 0.08 dB at tt, 0.06 / 0.01 dB at ss_hot, 0.18 / 0.31 dB at ss_cold, 0.51 / 0.14 dB at ff_cold and 0.19 / 0.16 dB at ff_hot, and the one-reading errors 0.58 dB or less (from the same transients reread with the new S and k). The hot corners moved by the predicted +0.70 dB, while ss_cold moved -0.57 dB against -0.72 dB predicted and ff_cold -0.86 dB against -0.58 dB, which was not explained. The offset sigma at tt rose from 2.19 to 2.37 mV and the rsil took about 11,000 um^2.
- **Why it was backed out.** On the pad settling bench the buffer with the rsil chain took 0.65 to 0.80 us to come within 1% of a step at 10 pF over the five corners, against 0.40 to 0.61 us before and the tester's 0.7 us wait, and xcff was not retuned. The cancellation also rests on rsil, rppd and rhigh tracking, which the kit's corners assume. If their sheets vary on their own, with a third of each corner span as one sigma, the gain would spread by about 0.2 dB sigma (0.6 dB at 3 sigma), an estimate that was not simulated, where the all-rppd ratio has no such term. The design keeps the all-rppd gain, and the 0.5 dB aim for the two-reading procedure is not met at the corners away from tt. Holding the slope in the circuit would take a current-mode detector with a tail that rises as T squared, or a gain cell set by the ratio of a PTAT current to a current of the same resistor that does not rise with T. The tester can instead scale S by 300 K / T at a known test temperature, which the datasheet gives as a correction outside the procedure.

## Mismatch and three modes

The bias block was rebuilt so that the core current holds over the 30-sample mismatch set and steps for three modes (low band, high band and the middle mode selected by mid). Figures in this section come from `signoff sim signoff/gailna.toml headroom` with 30 samples at tt on the extracted core with the schematic bias block, buffer and coils, and the sigma of the core current by device group from tools/mismatch_budget.tcl (`make budget`). That tool turns the mismatch off (mm_ok = 0) on every device outside one group and reruns the 30 seeds, so each group's figure is its own spread with the same seeds. Note that a sigma over 30 samples has a standard error near 13%, and every change of the netlist reorders the random draws, so the same design can read 2.2% on one draw and 2.8% on the next.

### Where the spread came from

On the third-pass bias block the core current spread by 10.55% (high band) and 8.45% (low band) of its mean at tt. By group (high / low band, %):

| Group | Devices | High band | Low band |
|---|---|---|---|
| gm pair | xgmn1 (1.3 um2) | 5.66 | 5.82 |
| gm pair | xgmn2 (5.2 um2) | 4.34 | 4.20 |
| mirror device | xmirn (1.3 um2) | 6.10 | 3.34 |
| level-shift sinks | xgms, xmirs (0.16 um2) | 3.00 | 2.68 |
| core | M1, M2 and the drawn core | 1.02 | 0.55 |
| replica cascode | xmirc | 0.50 | 0.25 |
| loop PMOS, units, cascodes, resistors | | under 0.5 each | under 0.5 each |

- **The per-instance length error.** The kit draws a 2 nm length sigma for each instance, and at l = 0.13 um the threshold falls steeply with length. Splitting xmirn into two 5 um instances took its share from 6.10 to 5.05% (high band) and from 3.34 to 2.68% (low band) at the same area, so about half of the spread of a single short device is this term, worth roughly 4 mV of threshold per instance, beside the area term.
- **The level-shift sinks subtracted from the diode.** xgms drew the level-shift current from the diode of xgmn1 and a 1/8 PMOS unit returned it, so the difference of two unmatched minimum devices went straight into the loop's reference current.

### Changes

- **Long gm pair.** xgmn1 is 40/4 um and xgmn2 four times that, so the pair's threshold error is about 0.35 mV and the length error has no grip. In the low band this took the loop's share from 6.8% to 0.66%. Long devices here have a threshold near 0.2 V against 0.45 V at l = 0.13 um, so the loop sits in weak inversion, its current follows kT/q over R, and with an all-rppd resistor the core current rose by 5 to 16% at the hot corners and fell by up to 11% at ff_cold against the third pass. Fix: the loop resistor is half rppd and half rsil (+3100 ppm/K), which brings the corners back within 6% of the third pass except ff_hot, where the current is 8 to 11% lower because the long pair no longer follows the short devices' process shift.
- **Mode-stepped mirror of M1 fingers.** The mirror is made of copies of one M1 finger (5/0.13 um), each its own instance under its own share of an M2 finger (2.27/0.13 um, M2/M1 = 200/440, so the replica cascode now scales as the mirror device does). The mode sets how many fingers take the current: four in the low band, eleven in the middle mode and 24 in the high band, where M1 has the highest gm/Id. 23.5 PMOS units always feed the mirror, one more in the middle mode and four more in the low band. The off groups have their cascode gates pulled to vss through a transmission gate from vcas. Half-width fingers (2.5 um) were tried for more instances at the same current, and they raised the core current by 22% (high band) and 14% (low band) through the narrow-width threshold, so they would not track M1 over the corners. Not kept.
- **Level shift by a follower.** The diode of xgmn1 closes through a source follower (0.6/2 um from vdd), so no shift current leaves the diode, and the follower's sink need not match anything. The mirror keeps its resistive shift, whose sink is now a copy of a diode fed by a 1/8 unit and whose error is a part in 800 of the mirror current. The sinks and their diode are 2.8/0.7 um: at 4/1 um the diode kept only 39.5 mV above its saturation voltage at ff_hot, and at 8/2 um in weak inversion it fell below it.
- **Stacked shunt reference.** xcasd and xcass run at 50 nA to 1 uA and need the threshold of l = 0.13 um to hold cas_ref above xcasm's saturation voltage. A stack of two long diodes (4/1 um) spread cas_ref from 0.12 V (ff_hot, low band, xcasm in triode) to 0.59 V (ss_cold, high band, xcasb at 16 mV). Fix: each is a stack of four 1.2/0.13 um devices with one gate, which behaves as one 0.3/0.13 um device within 10 mV and spreads its threshold error over four instances (about 9 mV against 16.5 mV sigma for the single device, 60 seeds on a diode alone, a deck outside the repository).

- **Regulator loop gain at ss, 1.08 V, 85 C in the low band.** With every mirror cascode at 2.27/0.13 um, one per finger, the regulator read 15.3 dB of loop gain there against the 20 dB row, with vcas 20.7 mV under vdd (`signoff sim signoff/gailna.toml vcas_pm`, all corners, on this design). The cascode fingers were 2.27 um wide against M2's 5 um, and the narrow-width threshold asked about 17 mV more of vcas than M2 needs. At that room the shunt carries 27 nA, its diode stack's conductance (0.63 uS) is half the output conductance of xcasm (1.3 uS), so only about a third of the pair's difference current reaches the shunt. Fix: each group's cascode is 200/440 of its fingers' width cut into instances of 4.5 to 5.3 um (two, three and six instances), which gave vcas 17 to 20 mV more room, and a second shunt stack beside the first, so the shunt carries twice the diode's current. The loop gain there went to 21.3 dB and the phase margin stays 79 degrees or more. A third and fourth stack gave 22.9 dB but took the phase margin to 64 degrees, and xcasm and xcasmd at 6/4 um gave 0.4 dB, so neither was kept. These figures are from copies of the vcas_pm run decks with the bias block edited (outside the repository), at the five corners in both bands.

### Result

The sigma of the core current over its mean at tt, over the 30 samples, by device group with only that group's mismatch on (the commands of `make budget`, run with two jobs beside run X on the committed design, extracted core, schematic bias block; %):

| Group | Devices | Low band | High band | Middle mode |
|---|---|---|---|---|
| mirror fingers | xmirn* (M1 finger copies, 4, 24 or 11 on) | 2.18 | 1.78 | 1.95 |
| core | M1, M2 and the rest of the drawn core | 0.58 | 1.02 | 0.82 |
| gm loop, NMOS and resistors | xgmn1, xgmn2, their cascodes, xgmr, xgmrs, xgcr* | 0.60 | 0.61 | 0.61 |
| gm loop, PMOS | xgmp1, xgmp2, xgcp | 0.45 | 0.46 | 0.45 |
| cascodes and their gate switches | xmirc*, xgate*, xhin* | 0.22 | 0.18 | 0.20 |
| level shifts | xshp, xshd, xgmf, xgms, xmirs, xmirpl, xmirl | 0.13 | 0.16 | 0.14 |
| PMOS units | xmirp*, xmirlo*, xmirm1 | 0.04 | 0.04 | 0.04 |
| regulator | xcas*, xtgt* | 0.01 | 0.00 | 0.00 |
| all at once | | 2.28 | 2.31 | 2.43 |
| root sum of the groups | | 2.39 | 2.20 | 2.26 |

Every mode is under the 2.5% aim and the 3% row (core_spread_lo, core_spread_hi, core_spread_mid). The mirror fingers are the largest term: the per-instance length error of a 5/0.13 um finger is M1's own, and the mirror has four to 24 of them against M1's 88, so its error is what a short copy of M1 costs. A longer mirror would no longer follow M1's threshold over the process corners. The nominal core current at tt is 9.36 mA (low band), 1.55 mA (high band) and 3.42 mA (middle mode) in the budget runs. The table is from the bias block as it stands after the section Headroom at the hot bcs crossings; before that change the same commands gave 2.24, 2.34 and 2.46% all at once.

The three mirror groups' cascodes are cut into instances of 4.545, 5.303 and 4.924 um, each near M2's 5 um finger, and the narrow-width threshold still differs a little between them. At tt in the high band the drains of groups B and C sit 2.8 and 1.4 mV above group A's regulated drain, and their fingers carry 0.46% and 0.24% more current than group A's, 0.26% of the whole mirror in the high band and 0.24% in the middle mode (operating points on a copy of the headroom run deck, outside the repository). This is within the spread of the core current's nominal setting and was left as it is.

Over the mismatch set (`signoff sim signoff/gailna.toml vcas_pm headroom`, all corners, extracted core, and the same rows of run S), the least bias-loop headroom is 51.3 mV (ff_hot, high band and middle mode), the least regulator headroom 53.2 mV (ff_hot, low band) and the least regulator loop gain 24.0 dB (ss_cold, low band), against 25 mV, 25 mV and 20 dB, and every sample regulates. With nominal devices the least margins are 57.0 mV in the bias loop (xshd, ff_hot), 70.7 mV in the regulator (ff_hot, low band), 102.9 mV on M1 and M2 (ff_cold, low band) and 76.6 mV on the detector tails (ss_hot), and the regulator keeps 22.0 dB of loop gain (ss_hot, low band) and 79.5 degrees of phase margin or more. Power and the sign-off figures are in the README's table (run S).

The M1, M2 and detector-tail margins are read through sense copies whose own mismatch is off (section Benches that see their rows), so over the mismatch set those copies follow the bias-side spread (vbias, vcas and the tail gate) but not M1's or M2's own threshold error. Settling, start-up, the pad load and the buffer's phase margin were run with nominal devices only. In an earlier run S on the previous bias block, 2 of the 360 headroom samples (ss_cold and tt, high band) reached their operating point only through ngspice's transient fallback; both passed the bench's window checks with ordinary figures. In the present run S no headroom or vcas_pm log shows source stepping or a transient operating point; the runs that needed help converged by ngspice's dynamic gmin stepping.

### Decoding for three modes

The two-state decoding had band_lo as the inverse of band_hi, and band_hi was both the high-band select of the mirror and regulator switches and the rail that lifted the drains of the off low-band switches. Driven from a third pin, those lines would either turn on every switched unit or leave the off drains at 0 V. The decoder now gives one line a mode, each a static CMOS gate: lift_lo is the nand of band and the inverse of mid, high unless the low band is on; sel_lo is its inverse and drives the low-band switch gates through their 10 kohm resistors; sel_hi is the nor of band and mid; sel_mid is mid buffered. The switch drains in the core take lift_lo, so they sit at vdd through their lift resistors in the high band and the middle mode. The mirror's internal switches take their own copies (lo_n, hi_n), so no mirror gate loads the lift rail. Each line is a static CMOS output, so it sits at a rail in every one of the four pin states; the headroom bench reads sel_lo and sel_mid at its operating point to pick the devices that carry current in the mode it runs, and does not itself check the other lines. Until the middle band's banks are built, the core in the middle mode keeps the high band's banks, because sel_lo is low there.

### The pad under a meter's load

The buffer took its feedback from the node ahead of the 5 kohm isolation resistor, so a DC load on the pad formed a divider with that resistor outside the loop. With 1 Mohm and 100 pF the one-reading error at 2.0 GHz rose from 0.08 to 0.22 dB at tt and from 1.06 to 1.35 dB at ff, 1.08 V, 85 C, bcs.

- **Feedback from the pad.** The end of the gain network that took the output now sits on the pad, so the isolation resistor is inside the DC loop and a load costs only the loop gain's share of it. The fast path, xcff (0.49 pF), stays on the inner node fb, so the loop still sees at most a resistor above its crossover.
- **Output stage.** With the pad inside the loop, the output device's transconductance sets how far a load pulls it. xmout went from 40 to 120 uA (30/1 um in three fingers, xmsrc 240/1 um, twelve times the PMOS reference), the isolation resistor from 5 to 1.05 kohm and the Miller capacitor from 1.35 to 1.01 pF, since the pad no longer slows the fast path.
- **Result** (`signoff sim signoff/gailna.toml pad_load`, extracted core, five corners): the pad moves at most 0.039 mV with 1 Mohm to vdd (ss_hot) and 0.013 mV to vss, against the 0.1 mV row; with the meter resistance as a parameter the shift stays at 0.1 mV down to about 390 kohm (ss_hot, to vdd), and 0.19 mV at 200 kohm, under 1% of the smallest reading, which the datasheet gives as the least DC load. Phase margin reads 59.6 to 66.9 degrees with 10 pF and 57.9 to 64.7 degrees with 100 pF, and the pad settles to 1% in 0.41 to 0.49 us with 10 pF and 1.86 to 2.15 us with 100 pF (`signoff sim signoff/gailna.toml pm pad_settle --at cload=10p,100p`, five corners, schematic buffer). The offset sigma over 30 samples at tt read 2.02 mV on the same buffer.
- **pad_settle steps the detector's input side.** It stepped det_p after the detector's output filter, which left the squaring pairs and their RF filter out of the step. It now switches a 200 MHz tone on at rfout, so the step enters where a tone does; a 2.0 GHz tone gives the same settling within 1 ns at tt, and 200 MHz keeps the time step long.

### Benches that see their rows

- **Headroom of M1, M2 and the detector tails.** The extracted core renumbers its devices finger by finger, and a net inside it keeps no name that the schematic netlist shares, so the bench cannot read these devices by name. It copies them instead: the input pair at 1/8 of M1 and M2 (11 and 5 fingers of 5 um) with its terminals on the top-level nets g, s, d and vcas through unit-gain sources, and each detector tail at its own size with its drain rebuilt from det_p and the buffer node, two equal rppd units apart. The copies take no current from the circuit and have their mismatch off. The bench prints no margin unless eight times the copy's current is the core current within 5%, so a copy that stops matching its original fails the bench rather than passing it. The rows headroom_core, headroom_core_mid, headroom_detector and headroom_detector_mid hold 50 mV at every corner.
- **xmirc scaled as xmirn.** The mirror is now made of copies of one M1 finger under its own share of an M2 finger (5/0.13 and 2.27/0.13 um, the ratio of M2 to M1), so the replica cascode scales with the mirror device in every mode, where it was 1/40 of M2 against 1/44 of M1.
- **Settling judges vcas too.** meas/settle.tcl takes the later of the core current's and vcas's last exits from a 1% band, and the bench changes mode between every pair of the three in both directions, so each run has seven windows: power-up and six changes. On the third-pass bias block, judging vcas as well moved the worst time to 5.13 us.
- **vcas_pm instantiates the top cell.** It copied the top cell by hand with LD at 9.5 nH. It now instantiates cells/gailna.sp and breaks the loop inside it, at the sense gate's feed resistor, so the loop sees the coils and the core as built.

### Two readings at the hot bcs crossings

The crossings held only the one-reading rows, and at ff, 1.08 V, 85 C with bcs passives the two-reading error read 1.14 dB at 0.95 GHz with nominal devices, past the 1.0 dB project row. crossings/crossings.toml now holds read_lo_two and read_hi_two. The review suspected the detector tail, whose current follows 1/R of the bias loop. Splitting the error at that crossing term by term, on copies of the read bench outside the repository with one corner term set back to typical at a time (made on an earlier state of the bias block, before its mirror cascodes were cut near M2's finger width and before the change of the section Headroom at the hot bcs crossings, and not rerun since), gave about +0.76 dB from the detector slope's 1/T between 27 and 85 C (the section The detector slope over temperature), +0.12 dB from the MIM bcs corner, which moves the detector's coupling and the output match, +0.06 dB from the resistor corner in the buffer and detector, and only 0.012 dB from the tail current's 1/R, since the weak-inversion slope does not depend on the tail current. The tail is therefore not the term to mend, and the temperature term is the one the previous attempt (a gain tilted with temperature) could not hold without slowing the pad. The design keeps the all-rppd gain, and the crossings that miss the row are listed in signoff/pending with their figures: 1.129 dB at ff, 1.08 V, 85 C, bcs, 1.111 dB at fs, 1.08 V, 85 C, bcs, 1.049 dB at sf, 1.08 V, 85 C, bcs, 1.033 dB at ff, 1.32 V, 85 C, bcs and 1.017 dB at fs, 1.32 V, 85 C, bcs, all at 0.95 GHz, and 1.040 dB at 2.0 GHz at ss, 1.32 V, -20 C, wcs, the cold end of the same slope (`make crossings`, run X of the README, extracted core). `make read-mismatch` now adds that crossing over the 30-sample set: the worst two-reading sample reads 1.21 dB at 0.95 GHz, with all 30 samples over the 1.0 dB row and a sigma of 0.05 dB, and 1.01 dB at 2.0 GHz, three samples over, and the worst one-reading samples 1.82 and 1.90 dB against 2.5 dB (run M, doc/read-mismatch.md, rerun on the present bias block; run N gives the same crossing on the present read benches, section Sign-off time and the read step).

### Headroom at the hot bcs crossings

`make crossings` (run X on the previous bias block) found the bias block out of its range at the hot crossings with 1.08 V and bcs passives, which no locked corner holds. The loop current follows 1/R of its half rppd, half rsil resistor to about the power 1.3, and with both sheets at their low end the low band drew 12.5 mA at ss, 1.08 V, 85 C, bcs and 12.8 mA at sf, against 9.34 mA at ss_hot. At ss and sf the regulator ran out of room (vcas within 3.3 mV of vdd, the replica drain 25 to 38 mV under its target) and the headroom bench printed no margin; the loop PMOS xgmp1 kept 16.0 mV at ss, 1.08 V, 85 C, bcs in every mode, and the regulator's diode stack xcasd1 35.9 and 44.3 mV at ff and fs, 1.08 V, 85 C, bcs in the low band. The attempts below are operating points of the headroom bench on copies of its run decks with the bias block edited (outside the repository), at all 28 crossings and the five locked corners in each mode; the loop gains are from copies of the vcas_pm run deck at the same corners.

- **Attempt 1, a wider follower.** With xgmf at 1.2/2 um the bias loop at ss, 1.08 V, 85 C, bcs kept 23.5 mV and the limit moved to the loop cascode xgmc2, and at 2.4/2 um it kept 19.7 mV (xgmc2) while xgmc1 fell to 34.4 mV at ff_hot (high band). The loop as a whole lacked room at that current, so the follower alone could not cure it. Best figure: 23.5 mV against 50 mV.
- **Attempt 2, an all-rsil loop resistor.** With rsil's +3100 ppm/K on the whole resistor the low band at ss, 1.08 V, 85 C, bcs fell only from 12.53 to 12.03 mA, while at ss, 1.08 V, -20 C, bcs it rose from 10.15 to 11.74 mA, and there the regulator lost its room (replica drain 33 mV under target). The loop sits in moderate inversion, so its current does not follow kT/q over R closely enough for the resistor's temperature coefficient to flatten it. Not kept.
- **Attempt 3, room for the loop and a target that falls where the current is highest.** The bias loop and the stack under vcas were given their room separately:
  - every PMOS unit from 48/3 to 64/3 um (W/L 16 to 21, same length for supply rejection, all ratios kept): the loop's pmos diode drops less, so xgmp1 went from 16.0 to 29.4 mV and xgmc2 from 32.9 to 58.9 mV at ss, 1.08 V, 85 C, bcs;
  - the follower xgmf at 1.2/2 um on top: xgmp1 then keeps 121 mV or more and xgmc1 89.6 mV or more, and xgmc2, with 51.1 mV at ss, 1.08 V, 85 C, bcs, is the least device of the loop;
  - the target divider's first 24 kohm replaced by 7 kohm of rppd and 15.5 kohm of rhigh sheet, whose -2300 ppm/K and wider corner take the low-band target from 324 to 282 mV at ss, 1.08 V, 85 C, bcs and raise it from 230 to 265 mV at ss_cold, where M1 needed it; the ff, fs and sf crossings then regulate, xcasd1 keeps 65 mV or more, and ss, 1.08 V, 85 C, bcs keeps 4.8 mV of room, under the bench's 5 mV window;
  - a lower target was tried as well (20 mV less everywhere), but the mirror fingers, copies of M1 fingers at M1's density, then kept only 29.4 mV at ff, 1.08 V, 85 C, bcs: at 12.4 mA their saturation voltage is 221 to 229 mV, so the replica drain cannot go under about 272 mV (ss) to 279 mV (ff) there;
  - the low band's extra PMOS current from four units to two (four half units), 6% less core current in that band at every corner (9.36 mA at tt): at ss, 1.08 V, 85 C, bcs the current is 12.1 mA and vcas keeps 9.6 mV of room;
  - the mirror's level shift xmirl from 55 to 40 kohm (0.09 to 0.14 V), with xmirlc scaled to 0.83 pF for the same time constant: at 55 kohm the shift was 188 mV at ss, 1.08 V, 85 C, bcs and left the PMOS units 18 to 25 mV, at 30 kohm the mirror cascodes kept only 39.8 mV at ff, 1.32 V, 85 C, wcs, and at 40 kohm the units keep 72.7 mV and the cascodes 71.0 mV.
  Two more were tried and not kept: the gm pair twice as wide, to push it towards weak inversion, moved the ratio of the current at ss, 1.08 V, 85 C between bcs and wcs only from 1.37 to 1.33 while it lowered the current 20% at every corner; and group A's cascodes at 2 x 5 um, which gave vcas 22.5 mV of room there, but the replica then sits 13 mV lower on its cascode than M2 does, M1's margin fell by 13 mV and the high band's fingers to 47.4 mV.
- **What remains.** At ss, 1.08 V, 85 C with bcs passives in the low band, the mirror fingers' saturation voltage (221 mV) with its 50 mV margin and the cascode's Vgs (792 mV at 12.1 mA, with its body effect) leave the regulator 10 to 15 mV of the 1.08 V supply. The resistor pull-up gives the regulator loop gain in proportion to that room, so with every headroom row met there, the loop gain reads 10.3 dB at ss, 1.08 V, 85 C, bcs and 18.4 dB at sf, 1.08 V, 85 C, bcs in the low band (copies of the vcas_pm run deck, and the same figures in run X), against 20 dB at the locked corners; the phase margin there is 101 and 88 degrees. With 10 dB the replica drain sits 2 mV off its target there. A core current that does not rise as 1/R at the hot bcs end (a reference other than the loop resistor) would cure it; it is listed in signoff/pending with these figures, and crossings/crossings.toml now holds the regulator's loop gain and phase margin rows so that `make crossings` judges them.
- **Result over the crossings.** `make crossings` (run X of the README, extracted core) on the committed design meets every headroom row at all 28 crossings: the least margins are 51.1 mV in the bias loop (ss, 1.08 V, 85 C, bcs, low band), 67.2 mV in the regulator (ff, 1.08 V, 85 C, bcs, low band), 78.9 mV on M1 and M2 (fs, 1.08 V, 85 C, bcs, low band), 81.0 mV on the detector tails (ss, 1.08 V, 85 C, bcs) and 51.1 mV in the buffer (sf, 1.08 V, 85 C, bcs). The regulator's phase margin is 79.3 degrees or more everywhere, its loop gain in the middle mode 27.1 dB or more, and in the low band it misses 20 dB at the two crossings named above. Settling, start-up, the pad, the buffer, the S-parameter and the one-reading rows are met; the two-reading rows miss at the same six cells as before (section Two readings at the hot bcs crossings).


### Sign-off time and the read step

The clean-clone CI of the bias block above took 48 min 37 s, past its 45-minute bound: the spec step of signoff/gailna.toml took 2470 s and the planted faults 401 s. From the file times of run S, its 728 runs took 15,739 s of CPU, of which read_hi 6,291 s (35 runs), read_lo 2,683 s, settle 1,266 s (20 runs), func 1,069 s, pad_settle 924 s, model 858 s and vcas_pm 784 s (200 runs); the spec step's wall time follows the sum, as the runs fill the cores to the end. The figures below for single runs are from copies of run S's run decks (outside the repository, extracted core with the schematic bias block, buffer and coils) run at tt, four at a time, with `rusage`; they are not a sign-off.

- **The read benches lost a fifth of their time to rejected steps, and read the detector with a step-size error.** The tone window of read_hi took 20,800 points at about 1/15 of the period, set by the circuit's truncation error (without the pace sources the run took the same steps), and 8,085 steps were rejected on the way: 91,900 iterations and 231 s in all. The reading also moved with the step: with the pace sources the gain read at 2.0 GHz, tt, was 11.122, 11.513 and 11.557 dB at reltol 1e-3, 3e-4 and 1e-4. Fix: the read benches start from the operating point with test at vdd and run on a fixed step of 1/16.4 of the tone's period (30.5 and 64.3 ps), which is no whole fraction of it; the pad is read without the tone over 0.01 to 0.06 us and with it over the 50 ns that end 0.7 us after the tone starts. read_hi now takes 24,945 points, 7 rejected, 73,200 iterations and 189 s, and read_lo 93 s where it took 123 s. On a fixed step the gain read at 2.0 GHz, tt, is 11.541 dB at 1/17.6 of the period and 11.564 dB at 1/24.3, so the step's own error is now under 0.03 dB there. In the low band the tone gain at rfout is 12.298, 12.376 and 12.414 dB at 1/12, 1/16.4 and 1/32 of the period against 12.437 dB of S21 from the AC run: trapezoidal integration shifts each reactance as if the tone were 1.2% higher at 1/16.4, and the low band's slope turns that into 0.06 dB. The pad without the tone reads the same from the operating point as 11 us after the supply ramp, within 1 uV at all five corners (read benches of this run and of run S), and the settle rows hold 1% within 6.34 us of power-up and of every mode change, so the operating point is the state that the tester's 10 us wait reaches.
- **The published slope came from a pedestal that had not settled.** The slope bench read the low band's pedestal 4 us into its run, 2.5 us after test rose, at 0.30172 V against 0.30183 V settled, and took its levels on the pace-source steps. On the read benches' fixed step from the operating point the refit at tt gives S = 610.13 V/W and k = 0.25151 with an rms fit error of 0.10 mV, against 593.13 V/W, 0.25157 and 0.31 mV before: 2.8% off the published S, past the 1% row. Fix: the slope bench takes the read benches' step and start, and `make slope` published the new S and k in benches/slope.inc. The slope bench first carried the two steps as numbers of its own, which could drift from the read decks as the read windows once did (section Crossings); tools/slope.tcl now reads each band's step from the tran line of its read bench (meas::fixed_step, with tests), and fails on a deck without one fixed step. The read error at ss_cold, 2.0 GHz, the largest at the locked corners, went from 1.08 to 1.01 dB with one reading and from 0.94 to 0.87 dB with two (read benches at the five corners before the full run, evaluated with both slopes).
- **Three benches bounded their step tighter than their figures need.** settle ran 141 us under a 10 ns bound: at 50 ns every settling time at tt (high band) moves by 11 ns or less and the run takes 29 s instead of 81 s. func used gear with trtol = 1, which held the step near 1/60 of a 2 GHz period in each burst (21,500 points): trapezoidal integration at the configuration's reltol keeps about 1/21 (8,640 points) and reads the burst gains within 0.01 dB (11.385 against 11.395 dB at tt). pad_settle bounds its step at 0.5 ns, a tenth of its 200 MHz tone, instead of 0.25 ns: 83 s instead of 128 s, the settling time within 1 ns (2.145 us at tt, 100 pF) and the step within 0.2%.
- **Result.** Run S on these benches (`signoff run signoff/gailna.toml` with five jobs, beside run Y on three) meets every row: the one-reading error is at most 0.97 dB at 0.95 GHz and 1.01 dB at 2.0 GHz (ss_cold), the two-reading error at most 0.83 and 0.87 dB, over the 30 samples at tt the worst samples read 0.62 and 0.63 dB with one reading and 0.21 and 0.12 dB with two, func reads 10.81 dB or more, and the settle and pad settling figures move by 0.02 us or less. Run Y, the read benches alone at the 28 crossings, gives a one-reading error of at most 1.20 and 1.14 dB, and two-reading errors over 1.0 dB at seven cells, worst 1.130 dB at 0.95 GHz and 1.030 dB at 2.0 GHz, both at ff, 1.08 V, 85 C, bcs; the 2.0 GHz miss of run X at ss, 1.32 V, -20 C, wcs (1.040 dB) now reads 0.953 dB, and fs, 1.08 V, 85 C, bcs at 2.0 GHz (1.008 dB) is new, because the higher published S lowers every reading by about 0.12 dB. Over the 30-sample set at that crossing, where the read is tightest, the present benches (run N, the crossing command of `make read-mismatch`) read a worst two-reading sample of 1.21 dB at 0.95 GHz (all 30 over 1.0 dB, signed mean -1.13 dB, sigma 0.05 dB) and 1.12 dB at 2.0 GHz (23 over, mean -1.03 dB, sigma 0.05 dB), and a worst one-reading sample of 1.79 and 1.99 dB against 2.5 dB. crossings/results.md and run M's ss_hot and ff_hot samples (doc/read-mismatch.md) keep the former read benches' figures; they were not rerun.
