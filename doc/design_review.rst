Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and a second review of the plan and the specification added two cases (R1 and R2). A review of the first cut as built added DR12 to DR16, a review of the finished two-band design added DR17 to DR22, a review of the operating range over mismatch, on a tester and for the third mode added DR23 to DR28, and a later review added DR29. Each row gives the failing case, its severity, the fix and the run that covers it. Results are figures from ``signoff run signoff/gailna.toml`` (``make signoff``, run S of the README) with the extracted core unless a row names another run, and the README's table gives the full set.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - DR1
     - A 50 ohm load on the drain caps high-band S21 near 8 dB (25 mS from the source EMF with LS 1 nH).
     - serious
     - The output network presents a high load at the drain in the high band (LD 8 nH with the drawn drain capacitance and CD1, C_OUT 0.38 pF, R1 13 kohm) and a low load in the low band.
     - sp_hi on the extracted core, row s21_hi: met at every corner, lowest 9.66 dB at ff_hot.
   * - DR2
     - A detector on the drain sees a band-dependent multiple of the port voltage, so one slope leaves about 2.3 dB between bands.
     - serious
     - lna_det senses rfout through its own coupling capacitor.
     - read_lo and read_hi at tt, rows read_lo_tt and read_hi_tt: 0.13 dB and 0.09 dB.
   * - DR3
     - A 1.5 to 3 mA high-band current puts Re(Zin) at 60 to 110 ohm and S11 near -7.5 dB at ff_cold.
     - serious
     - The mode steps M1's current about sixfold (9.9 mA and 1.5 mA at tt, 3.4 mA in the middle mode) with a mirror made of copies of M1's fingers, four, eleven or 24 of them on by mode, each under its share of M2's width, fed by 23.5 PMOS units with one more in the middle mode and four more in the low band; the mirror's diode is closed through a level shift.
     - sp_lo and sp_hi, project rows zin_re_lo and zin_re_hi: 32.7 to 38.1 ohm and 44.9 to 47.9 ohm over the five corners.
   * - DR4
     - LG + LS of 11 to 13 nH lets S11 pass -8 dB at 2.15 GHz once the capacitance moves 10%.
     - serious
     - LG + LS is 9.0 nH (7.7 and 1.3 nH).
     - sp_hi at every corner, row s11_hi: worst -10.17 dB at ff_cold.
   * - DR5
     - ngspice does not hold an instance-temperature source resistor at 290 K, so a 4.75 dB NF would read 4.50 dB.
     - serious
     - Source and load resistors are noiseless, and F = 1 + N_out / (4 k 290 K Rs abs(H)^2) in meas/nf.tcl.
     - make test, nf-1: a matched 3 dB pad at 85 C reads 3.49 dB. Passes.
   * - DR6
     - A 50 to 750 mV reading needs a gain of 15 to 50 from the detector, so the pad offset sigma is 13 to 43 mV.
     - serious
     - The buffer gain from the detector is at most 3, and the offset is budgeted by contributor.
     - offset, 30 samples at tt, row offset: sigma 1.74 mV. The buffer gain from the detector is about 2.8.
   * - DR7
     - A zero-input level of 10 to 30 mV puts the buffer's pull-down in triode, so low readings compress and the offset reads low.
     - serious
     - V_0 = k vdd from a matched rppd ratio, published with S. k is now 1/4 (two rppd units against six on each side, k = 0.2515 as published), because at 1/6 the output device kept only 39 mV above its saturation voltage at ss_hot, and at 1/5 a short output device moved the pad offset with temperature (design notes, section Buffer, third pass).
     - read_lo at ss_hot, row read_lo: 0.54 dB. The headroom bench holds every buffer device 50 mV above its saturation voltage (70.2 mV or more, ff_hot). The DC sweep of the buffer's incremental gain was not run.
   * - DR8
     - At -25 dBm the LNA's own compression moves the reading by 0.3 dB or more in one band.
     - serious by the budget sum
     - A budget line of 0.3 dB at tt and 0.4 dB at the corners.
     - read_hi prints gain_tran_db beside s21_db: 11.39 against 11.38 dB at tt, 11.13 against 11.15 dB at ss_cold.
   * - DR9
     - The start-up row passes a loop parked at a fraction of its current or a branch that never releases, and the high band and test 0 are never powered from zero.
     - minor
     - startup prints the 10 us over 20 us ratio and the start-up branch current, and runs in the high band, in the middle mode and with test 0; func powers up in the high band.
     - startup, project rows startup_settle, startup_branch, startup_hi, startup_hi_settle, startup_mid, startup_mid_settle, startup_mid_branch, startup_test0, startup_test0_settle: met at every corner.
   * - DR10
     - A func run that keeps a 2 GHz tone on through start-up and the band switch takes 7 to 15 minutes a corner.
     - minor
     - Tones are on only in three 60 ns bursts, each after the bias has settled from its event, and the slope bench reads the pad at two levels a band, each held for 0.6 us or less.
     - Bench CPU times at tt on the extracted core are in the design notes. func, with three 60 ns bursts, takes 216 s, read_hi with 0.6 us of tone about 160 s, and the model bench about 250 s.
   * - DR11
     - LG loss at Q 10 costs about 0.9 dB of NF at 2.0 GHz, not 0.6 dB.
     - minor
     - Budget corrected.
     - nf_hi, row nf_hi: worst 2.55 dB at ff_hot.
   * - R1
     - A fixed C_OUT cannot give the planned drain loads in both bands, so low-band gain falls short.
     - serious, s21_lo
     - C_OUT2 (4.0 pF) is switched in parallel with C_OUT in the low band, its switch on the rfout side.
     - The case held: with the switch held off, low-band S21 read 0.3 dB at 0.85 GHz (design sweep, tt). sp_lo, rows s21_lo and s21_lo_centre: met at every corner.
   * - R2
     - The binding rows are judged on a schematic core, so routing capacitance from gate to source could miss s11_hi with every row green.
     - serious
     - The core is drawn, and signoff/gailna.toml lists gailna_core with its layout, so every locked row is judged with the extracted core at the locked corners and limits. signoff/gailna_core.toml runs DRC, LVS and extraction on it.
     - ``signoff run signoff/gailna_core.toml``: SIGNOFF PASS. sp_hi on the extracted core, row s11_hi: worst -10.17 dB (ff_cold).
   * - DR12
     - MIM bottom plates and routing cost the high band its margin: 7.62 dB of s21_hi at ss_cold once the plate estimates were in the schematic.
     - serious
     - Plate and routing estimates in the schematic first, then two mirror units in the high band, LD 8 nH and CD1 32 fF after extraction. The design notes give the analysis and each attempt.
     - sp_hi on the extracted core, row s21_hi: lowest 9.66 dB at ff_hot, 1.7 dB of margin.
   * - DR13
     - The read rows run nominal devices while the pad offset sigma is about 2 mV, so a 2 sigma sample can break the read rows.
     - serious
     - Closed. The read is judged over the 30-sample mismatch set at tt under the project rows read_lo_mismatch and read_hi_mismatch, and recorded at ss_hot by ``make read-mismatch``. The reading over the offset was not raised. The detector pairs set most of the pad offset (1.8 mV of it through the buffer gain of 2.8, against 1.1 mV from the buffer), so buffer gain raises the reading and the offset alike, and a gain of 4 raised the offset sigma 37%. Larger replica devices in the drawn core are the next step. The buffer loop was made faster, which shortened the read benches, and the slope was refitted on the extracted core. The datasheet states the 3 sigma accuracy.
     - Run S (``make signoff``), 30 samples at tt: worst 0.62 dB at 0.95 GHz and 0.63 dB at 2.0 GHz. ``make read-mismatch`` (run M, former read benches and slope) at ss_hot: worst 1.34 and 1.22 dB against 2.5 dB. Offset sigma 1.74 mV.
   * - DR14
     - func read the high band before the bias had settled at ss_cold, and never switched from low to high.
     - moderate
     - One burst after each event with the band switched both ways, each burst at least 1.4 times the measured 1% settling time after its event.
     - func, rows main_function_tt and main_function: worst 10.81 dB (ff_hot). Settling times are in the README's table (run S).
   * - DR15
     - The vcas regulator had 0.75 dB of loop gain at ss_hot in the low band, and no bench showed its loop.
     - moderate
     - Resistor pull-up with a diode-driven shunt and a lower low-band target; the shunt is now two stacks beside the diode stack's one, and the mirror's cascodes are cut near M2's finger width (design notes, section Mismatch and three modes).
     - vcas_pm in both bands and the middle mode, rows vcas_pm, vcas_loop_gain, vcas_pm_mid and vcas_loop_gain_mid: at least 79.5 degrees and 22.0 dB (ss_hot, low band).
   * - DR16
     - The core current was computed from LD's loss typed for 9.5 nH, and the slope was fitted on the schematic.
     - minor
     - Closed. The benches read both branches of LD from the coil's own elements. The slope bench refits S and k on the extracted core at tt from two levels in each band, and ``make slope`` republishes benches/slope.inc from the same runs. The refit moved S from 630.44 to 591.88 V/W, and ``make slope`` has since published 593.13 V/W and k = 0.25157.
     - sp_lo, sp_hi and startup print core_ma from the coil (0.01% from the typed value at LD 9.5 nH). Run S, rows slope_published and pedestal_published: 0.16% and 0.02% against 1%.
   * - DR17
     - At ff, 1.08 V and 85 C with wcs passives the bias loop had -75 mV of headroom, the regulator 13 mV and the buffer -4 mV, and the high-band reading sat only 17 mV over the pedestal, so the worst of 30 samples read 2.67 dB against 2.5 dB.
     - serious
     - A fifth locked corner, ff_hot. Level-shifted diodes in the constant-gm loop and the M1 mirror, a resistor tail and resized devices in the regulator, a buffer load without level shift, a 10/1 um output device and a pedestal of vdd/4. The buffer's own offset was budgeted and larger pair and load areas were tried and not kept, because they slowed the pad (design notes, section Operating range). For the hot 1.08 V bcs crossings, where the loop current is highest: PMOS units at W/L 21, a 1.2/2 um follower, a target divider half rhigh, two low-band units in place of four and a 40 kohm mirror shift (design notes, section Headroom at the hot bcs crossings).
     - Every row at ff_hot in run S. Headroom rows at the five corners at least 57.0 mV (bias loop), 70.7 mV (regulator), 70.2 mV (buffer) and 70.9 mV (buffer load), all at ff_hot. ``make crossings`` (run X), 28 crossings: every headroom row is met, least 51.1 mV (bias loop, ss, 1.08 V, 85 C, bcs), after the bias block's change for the hot 1.08 V bcs crossings (design notes, section Headroom at the hot bcs crossings); there the regulator's loop gain in the low band is 10.3 dB (ss) and 18.4 dB (sf) against 20 dB, open in signoff/pending. ``make read-mismatch``: worst one-reading sample 1.34 dB at ss_hot and 1.82 dB at ff_hot (run M, former read benches and slope) and 1.99 dB at ff, 1.08 V, 85 C, bcs (run N, present benches) against 2.5 dB.
   * - DR18
     - ``make crossings`` read the pad after the read benches had ended, so its read rows could not run, and the documents quoted the first buffer's figures.
     - moderate
     - The read benches sit in benches/read.toml, which both configurations include, so the windows are given once. The crossings were rerun and their figures replaced.
     - ``make crossings`` ends with its table, read rows included. Run Y (the read benches as they now stand at the 28 crossings): one-reading error at most 1.20 dB at 0.95 GHz and 1.14 dB at 2.0 GHz against 2.5 dB, and the two-reading rows as in DR26.
   * - DR19
     - The one-reading procedure rests on the tester's vdd reading (k vdd), on the buffer's systematic offset and on the source level, and the detector's slope falls as 1/T.
     - serious
     - A second reading with test on and the tone off, so the gain is (V_on - V_off) / (S P_in), printed beside the specification's one-reading figure, with project rows. A table of the tester's tolerances. The temperature term was analysed and one attempt made (rsil and rhigh in the buffer's gain network), which reached 0.51 dB but was backed out because it slowed the pad and rests on three resistor sheets tracking.
     - Run S, rows read_lo_two and read_hi_two: 0.83 and 0.87 dB worst against 1.0 dB, and over 30 samples at tt 0.21 and 0.12 dB; 0.93 and 0.89 dB at ff_hot in run M (former read benches and slope) and 1.21 and 1.12 dB at ff, 1.08 V, 85 C, bcs in run N (DR26). The 0.5 dB aim is not met (design notes, section The detector slope over temperature).
   * - DR20
     - The model is judged only at the band centres, where it is fitted. Across the bands its S21 phase is 22 to 44 degrees off, S11 and S22 miss by several dB at some edges, the high-band mode gives 6.6 dB too much gain at 0.95 GHz and its NF is flat.
     - serious
     - Open. The output network fitted to S22 as well, the cascode pole and a noise source with its frequency dependence belong to the three-band model, which is not built yet.
     - None yet. The model bench still holds model_lo and model_hi at the band centres.
   * - DR21
     - The buffer held only 10 pF, with 25 degrees of phase margin at 100 pF.
     - moderate
     - An rppd between the loop output and the pad, first 5 kohm with the feedback from the inner node, now 1.05 kohm with the DC feedback from the pad and the fast path from the inner node (DR25). The datasheet states a 100 pF maximum and a 3 us wait at that load.
     - Run S, rows buffer_pm (10 pF) 59.6 deg and buffer_pm_tester (100 pF) 58.1 deg, pad_settle 0.49 us against 0.7 us and pad_settle_tester 2.14 us against 3 us.
   * - DR22
     - The read benches took the pad 3.55 us after the supply ramp while the core settles in 4.12 us, the settling times came from a deck outside the repository, and the mismatch rows of the datasheet were named for the wrong statistic.
     - moderate
     - benches/settle.sp measures the 1% settling of the core current and vcas after power-up and each mode change (DR27, DR28). The read benches start from the operating point, the state that the procedure's 10 us wait reaches once the settle rows hold, and read V_off just before the tone and V_on 0.7 us after it starts. The datasheet's mismatch rows give the worst sample, the signed mean and sigma from doc/read-mismatch.md and run S.
     - Run S, rows settle_up_lo, settle_up_hi, settle_up_mid and the six mode-change rows: worst 6.33 us (ss_cold, power-up in the low band) against the 10 us wait.
   * - DR23
     - The bias currents spread over mismatch: the constant-gm devices and the mirror device were 1.3 um2, and over the 30-sample set at tt power in the low band read 11.08 to 14.88 mW against the 14 mW row.
     - serious
     - A long constant-gm pair (40/4 and 160/4 um) on a half rppd, half rsil resistor, a follower in place of the loop's level shift, and a mirror made of copies of M1's fingers, four to 24 of them by mode. The budget by device group is in the design notes, section Mismatch and three modes.
     - Run S, 30 samples at tt: power 11.25 to 12.27 mW (row power_mismatch, at most 14 mW); core-current sigma over mean 2.28% (low band), 2.31% (high band) and 2.43% (middle mode) (rows core_spread_lo, core_spread_hi, core_spread_mid, at most 3%).
   * - DR24
     - The level shifts and the regulator's reference rested on 0.04 to 0.16 um2 devices, so over 30 samples the bias and regulator headroom fell to 12 mV, the regulator loop gain to 16.0 dB, and 3 of 30 samples at ss_cold did not regulate.
     - serious
     - The loop's shift is a follower that takes no current from the diode, the mirror's shift sink is a 2.8/0.7 um copy of a diode fed by a 1/8 unit, and the regulator's diode and shunt are stacks of four 1.2/0.13 um devices, the shunt two such stacks.
     - Run S, headroom and vcas_pm with 30 samples at ff_hot and ss_cold in each mode: least bias headroom 51.3 mV and regulator headroom 53.2 mV, both at ff_hot, and loop gain 24.0 dB at ss_cold, against 25 mV and 20 dB (rows headroom_bias_mismatch, headroom_regulator_mismatch, vcas_loop_gain_mismatch and their _mid rows); every sample regulates. At the 28 crossings (run X) the nominal headroom rows are met; the regulator's loop gain misses 20 dB in the low band at ss and sf, 1.08 V, 85 C, bcs (DR17).
   * - DR25
     - A DC load on the pad divided the reading, because the buffer's feedback was taken ahead of the 5 kohm isolation resistor: with 1 Mohm the one-reading error at 2.0 GHz rose from 1.06 to 1.35 dB at ff, 1.08 V, 85 C, bcs.
     - moderate
     - The DC feedback is taken from the pad and the fast path from the inner node, the output stage runs at 120 uA, the isolation resistor is 1.05 kohm and the Miller capacitor 1.01 pF. The datasheet states the least DC load on the pad, 200 kohm.
     - Run S, pad_load with 1 Mohm to vss and to vdd, row pad_load: at most 0.040 mV (ff_hot) against 0.1 mV. ``make crossings`` (run X), pad_load row: at most 0.046 mV (ff, 1.32 V, 85 C, wcs).
   * - DR26
     - The two-reading row was not judged at the crossings, where it failed: 1.14 dB at 0.95 GHz at ff, 1.08 V, 85 C, bcs.
     - moderate
     - The crossings hold the two-reading rows. The bcs term was found in the detector slope's 1/T and the MIM and resistor corners, with the tail's 1/R worth only 0.01 dB, so it was not mended in the circuit; the crossings that miss are listed in signoff/pending with their figures. ``make read-mismatch`` adds ff, 1.08 V, 85 C, bcs.
     - Run Y, the read benches of crossings/crossings.toml at the 28 crossings, rows read_lo_two and read_hi_two: worst 1.130 dB at 0.95 GHz and 1.030 dB at 2.0 GHz, both at ff, 1.08 V, 85 C, bcs, against 1.0 dB, seven crossing cells over the row, open in signoff/pending. Run N, the crossing command of ``make read-mismatch`` on the present read benches, at that crossing: worst two-reading sample 1.21 dB at 0.95 GHz, all 30 samples over 1.0 dB, and 1.12 dB at 2.0 GHz, 23 samples over; one reading 1.79 and 1.99 dB against 2.5 dB.
   * - DR27
     - Benches that could not see their claim: headroom left out M1, M2 and the detector tails, settle watched only the core current, pad_settle stepped det_p after the detector's filter, vcas_pm copied the top cell with LD at 9.5 nH, and DR7 gave k = 1/5.
     - minor
     - headroom reads M1, M2 and the detector tails through sense copies checked against the core current, and the mirror's cascode scales as its fingers do; settle judges vcas as well; pad_settle switches a tone on at rfout; vcas_pm instantiates the top cell; DR7 gives k = 1/4.
     - Run S, rows headroom_core and headroom_core_mid (least 102.9 mV, ff_cold, low band) and headroom_detector and headroom_detector_mid (least 76.6 mV, ss_hot); the settle rows (worst 6.33 us); pad_settle and pad_settle_tester (0.49 and 2.14 us); vcas_pm (above).
   * - DR28
     - The decoding was two-state: band_lo was the inverse of band_hi, band_hi was also the lift rail of the off low-band drains, and the mirror and regulator had one switched group and two targets.
     - serious for the third band
     - The top cell has the pin mid. The decoder gives sel_lo, sel_hi, sel_mid and a lift rail lift_lo of its own, the mirror a group of fingers and one more unit for the middle mode, and the regulator a third target. The middle band's RF path is not built yet, and the core keeps the high band's banks in that mode.
     - Run S in the middle mode: startup_mid 2.58 mA or more, settle after power-up and to and from each other mode at most 4.95 us, headroom_bias_mid 57.0 mV, headroom_regulator_mid 90.9 mV, vcas_loop_gain_mid 28.1 dB and vcas_pm_mid 80.2 degrees or more.
   * - DR29
     - The datasheet gave the model's input P1dB as the part's; the circuit compresses first at its drain, which the model cannot show.
     - moderate
     - Both Input P1dB rows are withdrawn; the part's compression is not characterised.
     - None; documents only.
