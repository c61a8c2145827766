# Design notes

Each entry is a design failure met while the first cut was built, with its cause and its fix. Figures come from schematic runs. Where a run is a design sweep rather than a committed bench, it is named as such: the sweeps drove lna_input and lna_tank with the coils and ideal vbias and vcas sources at tt, through ngspice's S-parameter analysis.

## Input match and gain

- **Low-band real part of 27 ohm with a 5 pF C_IN.** C_IN sits in series with the gate and is part of the low-band resonance, so the gate-source capacitance had to grow to 3.7 pF and gm LS/C fell. Fix: C_IN is 40 pF (eight 5 pF MIM units), which puts it out of the real part (design sweep, tt).
- **High-band S21 of 8.4 dB at the centre with LD 6 nH and R1 1.3 kohm.** The damping resistor and the coil loss set the drain load near 260 ohm, and the tank resonated below the band. Fix: LD 10 nH, R1 13 kohm, C_OUT 0.38 pF, CD1 40 fF, so the drain parasitics tune the tank and the drain sees about 1 kohm (design sweep, tt: 9.3 dB lowest, 10.8 dB at 2.0 GHz).
- **Low-band real part of 24 to 31 ohm at 10 mA with vcas at 0.85 V.** The cascode left M1's drain near 0.2 V, at the edge of triode, which costs gm and output resistance. A smaller cascode made it worse. Fix: vcas near 0.95 V at 10 mA and M2 kept at 200 um (design sweep, tt: 35.8 ohm).
- **Real part out of balance between bands with a ninefold current step.** With 10 mA and 0.9 mA the high band sat at 46 to 48 ohm and the low band at 32 to 34 ohm, because M1's gm/Id rises at low current and the low-band gate capacitance is five times the high band's, not 4.4. Fix: LS 1.3 nH, LG 7.7 nH, M1 440 um, and a step of about 12 (10 mA and 0.8 mA). The design sweep over the four corners with the current held at its nominal value gave 32.7 to 39.3 ohm in the low band and 43.2 to 45.9 ohm in the high band.
- **Fixed C_OUT in the low band.** With C_OUT alone the low-band drain load is too high and too narrow: S21 read 0.3 dB at 0.85 GHz and 6.6 dB at 1.05 GHz (design sweep with the SW3 gate held low, tt). Fix: C_OUT2 of 4.0 pF is switched in parallel with C_OUT in the low band, its switch SW3 on the rfout side where the swing is smallest (12.3 dB lowest, 13.3 dB at 0.95 GHz).
