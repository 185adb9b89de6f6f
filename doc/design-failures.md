# Design failures of breve-telemetry

Each failure: what failed, its cause, its fix. Figures are schematic runs (`signoff sim`, the kit's models) unless
a note says otherwise.

## Converter level

### C1. d_cosim time reversal
- **Failed:** first staircase, typ_1v20_27: "Error: time reversal (4.33169e-07 -> 4.331679973e-07) in Icarus
  Shim VPI!".
- **Cause:** the 0.751 ns clock-to-Q sat in the wrapper (`assign #751`), d_cosim's delay at 1 ps: it cut ngspice's
  step to 0.33 ps, and a step landed behind Icarus.
- **Fix:** the clock-to-Q is d_cosim's own `delay = 751e-12`; the wrapper has none.

### C2. The converter deck ran too long
- **Failed:** 150 ns of staircase took 168 s at typ (3527 equations, 6.5 ms a point): ~30 min for the 1.66 us deck.
- **Cause:** PSP evaluations (matrix load 85 %); 22 buffers fed no analog block; XSPICE cut trtol to 1.
- **Fix:** the word and EOC go from the bridge straight to the pins; `.options xtrtol=7` (the events are exact).

### C3. Operating point failed, plates floating
- **Failed:** "Transient op failed, timestep too small" once the bootstrapped input switch was in.
- **Cause:** the logic is unknown at t = 0: TRK as 1 floats the bootstrap capacitor and gate line, as 0 TOP and REFH.
- **Fix:** every bridge reads 0 (hold) while the logic is unknown; the decks start TOP and REFH at 0.4*VDD (.ic).

### C4. Control-section measures found no .meas results
- **Failed:** "vector v_final is not available" in dac_settling; the staircase's power sum was void.
- **Cause:** the netlist's .meas cards run after the control section's lines that used them.
- **Fix:** every measure another line uses is a control-section `meas`; its times come from sources holding the .params.

### C5. The plan's levels missed swapped DAC bits
- **Failed:** codes 3, 256, 511, 512, 768, 1020: an ideal SAR with any of 16 swapped pairs (bits 0-1, 2-7) read every
  level exactly (tests/levels.test, levels-1.5).
- **Cause:** bits 2 to 7 are equal in all six codes, and so are bits 0 and 1.
- **Fix:** levels 6, 1019, 513, 423, 682, 194: every stuck bit and swapped pair of DAC or output bits reads wrong on
  some level (tests/levels.test, exhaustive).

### C6. Interpolation lost its fraction
- **Failed:** tests/wave.test (wave-4.1) read 0 half-way between two samples at integer times.
- **Cause:** Tcl's integer division in `value_at`.
- **Fix:** the division in doubles.

### C7. Twin switch's charge split unlike the top switch's: -1.3 LSB
- **Failed:** bench/sw_in_track, samp_err_lsb -0.50 (slow), -1.28 (typ), -2.72 (fast) LSB, alike after up and down steps.
- **Cause:** at the PHI_TOP edge TOP saw the input switches (19 ohm, typ) and the 100 ohm source, REFH units on VSS
  (a 10 ohm source: -0.53 LSB).
- **Fix:** hold units returned through a 20 ohm rppd (cdac_core), a 7.5 pF reservoir on VIN (sw_in): samp_err_lsb
  +0.10 (typ), +0.14 (fast), +0.03 (slow), bench/sw_in_track.

### C8. Kickback split unequally: codes 1-2 LSB low
- **Failed:** staircase, typ_1v20_27: 5, 1017, 511, 421, 680, 193 for 6, 1019, 513, 423, 682, 194 (err_max_lsb 2);
  a scratch DC sweep put 513's transition 1.5-2 LSB high, with the sampled offset (C7) at +0.1 LSB.
- **Cause:** the kick (an ideal comparator read every code): .ac at 2 GHz put TOP's resistance through the drivers at
  77 (code 0) to 95 ohm (1023), REFH's at 20 ohm.
- **Fix:** drivers at 19-20 ohm (MSB 16 um NMOS, 51.2 um PMOS, halving to bit 4): 19.3 ohm at code 0, 18.8 at 1023;
  the sweep reads every code. Rule: REFH sees TOP's impedance to AC ground in both phases.

### C9. A ring with two hot bits ended a conversion
- **Failed:** tests/logic/tb_sar_release.sv: after an upset left bit 11 and another hot, EOC rose on an unfinished word.
- **Cause:** EOC and DOUT followed `ring[11]` alone.
- **Fix:** they follow `ring == 12'h800`; a ring not one-hot reloads cycle 0. logic_release: 0 failures in 40 380 checks.

### C10. Decision-time post failed on the last cycle
- **Failed:** meas/comp_decision_post.tcl stopped on a good record: cycle 23's window had no end.
- **Cause:** a window ran to the next clock fall; the record ends before the one after cycle 23.
- **Fix:** there the window ends one period after the evaluation starts (tests/comp_decision.test keeps the missing
  and swapped cases failing).

### C11. Off top switch leaked: codes near VREF 4-6 LSB low at fast hot
- **Failed:** staircase, fast_1v26_110: 1016, 1014 for 1019 (err_max_lsb 5; 4 at 120 MHz); wake at fast: 996 for 1000;
  a scratch DC deck: 1015, 1014, 1013 for 1019.5 LSB, 1019, 1017, 1017 for 1023.5.
- **Cause:** at alpha 0.96 the MSB trial near VREF put TOP at -0.06 to -0.1 V: the off 48 um switch conducts at 110 C
  (400 nA at -0.04 V, 3.2 uA at -0.12 V, 0.7 nA at +0.2 V), its twin (VDS = 0) not. A stack: 3x less; L 0.3u: 5.5x more.
- **Fix:** 0.97 pF on TOP and REFH: alpha 0.69, TOP >= +0.07 V at fast (~25 nA, 0.06 LSB); the deck read 1019, 1023 at
  fast, 513, 6 at typ. Switches 48 -> 72 um (R_on*C_top 0.3 ns); comparator noise counts 1.45x.

### C12. Power-down current counted the bench's bias reference
- **Failed:** bench/pd_current, fast_1v26_110: 6.48 uA (limit 5), 6.06 uA of it from VDD.
- **Cause:** the bench's 5 uA reference diode sat on the macro's VDD source; the macro's bias is counted at IBIAS.
- **Fix:** the reference has its own supply in pd_current, staircase, wake, dac_settling, vcm_kick: 1.47 uA at fast hot
  (VDD 1.05, VREF 0.41, IBIAS 0.01 uA); the active power lost its 6 uW.

### C17. First word after release wrong, and flagged
- **Failed:** bench/wake, code 1000: first word 920 (fast), 989 (typ), flagged (R11; the post read 263.9 ns). Code
  1023, fast_1v26_110 (deck and post of d9433a1, logic of e6feed4): 923, then 1023.
- **Cause:** VCM, parked at VSS, is 0.186 V (0.497 settled, fast) at the first sample, 35 ns after release: the MSB
  trial takes TOP to -0.26 V, the off top switch conducts into TOP's 3.55 pF, its twin not: -100 LSB.
- **Fix:** no word flagged that sampled with BOOST high: the first is the fifth conversion's, 62 edges on; t_wake_ns
  638.9, bad_words 0 (codes 1023, 0) at every corner, VCM within 2 mV, TOP +0.047 to +0.048 V (bench/wake, d9433a1);
  the staircase scores its warm-up word too: every word exact at typ_1v20_27, 96 and 120 MHz (d9433a1).

## Layout: cdac_core (layout/cdac_core.py)
`signoff run signoff/cdac_core.toml --only drc,lvs,pex`, first on an 8 x 8 trial, then on the 32 x 32 core.

### C13. Gate contacts off the poly bar (Cnt.g)
- **Failed:** 4 of 'Cont must be within Activ or GatPoly' at the first and last finger of both switches.
- **Cause:** the bar joining the 24 fingers ended at their outer edges; a 0.16 um contact on a 0.13 um finger overhangs.
- **Fix:** the bar runs 0.09 um past the outer fingers (1.25 to 13.29 um from the axis).

### C14. Via arrays and pads too close (V*.b1, V1.b, M1.b)
- **Failed:** 162 each of V2.b1, V3.b1, V4.b1 in the drain stacks; 100 of M1.b and 50 of V1.b on the switches.
- **Cause:** arrays over 3 x 3 need 0.29 um, not 0.22; two 0.21 um pads on a 0.16 um strip left a 0.11 um notch.
- **Fix:** via arrays at 0.29 um; one pad a strip over both vias, 0.5 um apart.

### C15. Via3 at a Metal4 line's end (M4.c1)
- **Failed:** 16 of M4.c1 where the centre columns' bit lines end on their trunks.
- **Cause:** the via row filled the trunk's height: 0.025 um of line past the last via (endcap 0.05 um).
- **Fix:** the vias keep 0.05 um from the trunk's edges (kept on Metal3, C16).

### C16. Bit weights moved by the array's wiring
- **Failed:** first 32 x 32 cut (pitch 3.6 um), extracted TOP wiring a unit: 0.396 fF on BP9, 0.36 on BP3-4, 0.68 on
  BP0 (+0.25 LSB on the MSB); with separate plates and even strips BP8 still +0.34 LSB.
- **Cause:** same-bit plates joined; TopMetal2 spines over the end columns only (a ladder alone: BP9 -0.79 LSB); units
  coupled to other bits' lines under their MIM (1.0 -> 2.25 um: 0.31 -> 0.36 fF; BP5 -0.33, BP2 +0.14 LSB).
- **Fix:** own plates; a TOP pad and TopVia2 on every unit, a TopMetal2 strip a column (pitch 4.0 um); Metal4 copies,
  lines on Metal3. Left (`make pex`): BP9 -0.08, BP8 +0.06, BP5 -0.17, BP2 +0.08 LSB; 0.403 fF a unit.
- **Second fix:** lines couple by area (0.363/0.367/0.381 fF at 0.2/0.4/1.0 um), edge units 0.009 fF low: lines sized
  to their units (1.75 um full, 0.2-0.88 centre), small bits mid-rows, Metal4 3.6 um, edges 0.7 um wider.
- **Left:** dac_weights at typ_1v20_27, --samples 0, extracted: werrK, dnlK within 0.05 LSB (dnl3 -0.050, was dnl5
  -0.33); 0.50 fF a unit; MSB settling 0.87 ns at slow cold (was 0.66, `signoff run signoff/cdac_core.toml`).
- **Tried and dropped:** VSS Metal5 shields between rows and columns: no change; VSS Metal4 over the row gaps: every
  unit 0.023 fF lower alike; over the column gaps: nothing.

### Traps of the kit met while drawing
- The 1.2 um cap_cmim's 1.26 um TopMetal1 plate is under TM1.a (1.64 um): TOP pads and ring strips cover them.
- Magic's "Via4 cannot contact MiM cap bottom plate" (0.81 um, not in KLayout's deck): a tab takes Via4 1.01 um away.
- LVS drops dummies with both plates on VSS: a comment in spice/cdac_core.spice names them; the extraction has all 264.

## Block: vcm_buf (VCM buffer)
Runs at the three corners; figures from the runs that found each failure.

### 1. VDIV thrown about by the tail node: wake 532 ns
- **Failed:** vcm_wake, slow cold: t_vcm_ns 532 (budget 450); VDIV -113 mV at the boost's end (VCM -16 mV), +50 mV at release.
- **Cause:** the 144-180 kohm tap carries only the pair's 0.16 pF gate, all to the tail node: its steps (-90 to -170 mV
  at hand-off) reached VDIV at 80 %.
- **Fix:** CF = 6 pF (coupling / 38), charged while boosted by a fast string (5 x 5.1 kohm, tau ~50 ns): hand-off
  glitch 3-8 mV on VDIV, 1-2 mV on VCM.

### 2. Fast string floating: VDIV +15 mV at ff
- **Failed:** normal mode, ff: VDIV 0.519 V instead of 0.504 V.
- **Cause:** both ends of the fast string were switched: it floated, and its top switch leaked into the tap.
- **Fix:** the string runs to VSS, joins VDIV through one NMOS gate; its top switch is the main one x 24.5 (the strings' ratio).

### 3. Offset step at the boost hand-off
- **Failed:** ff: VCM 15 mV higher while boosted, t_vcm_ns 451 (a 6 mV step at tt).
- **Cause:** one mirror can't hold equal VDS at 30 and ~200 uA: W/L 18 gives -5 mV, W/L 3-6 leaves saturation boosted
  (+7 to +50 mV); the 200 ns loop leaves the step at 450 ns.
- **Fix:** base mirror W/L 3, L 2 um (-1.9 to +0.6 mV), a 3x extension switched in while BON = 1: modes within 1-2 mV;
  t_vcm_ns 207 at ff, 358 at slow cold.

### 4. Tail 72 uA, 110 uW at typ
- **Failed:** first cut: 92 uA at tt (110 uW, budget ~90), tail 72 uA.
- **Cause:** the 1:1 NMOS leg at VDS 0.73 V, its diode at 0.36 V (L 1 um, DIBL): +9 %; the x12 tail added more.
- **Fix:** NMOS diode and leg L 2 um, tail x11: 59 uA at tt (54 ss, 64 ff); 71.9 uA with IBIAS, 86 uW.

### 5. Systematic offset -6 to -10 mV
- **Failed:** VCM - VDIV -6 mV (tt), -10 mV (ff), in R3's +/-30 mV window.
- **Cause:** mirror diode at 0.30 V, output at VCM = 0.47 V; longer L (2, 4 um) did not help.
- **Fix:** base mirror W/L 3: its VGS equals VCM (see 3).

### 6. Parked leakage 0.67 uA at ff
- **Failed:** the cell parked at 0.67 uA: inside the 2 uA budget, not well under.
- **Cause:** the fast string's 76 um top PMOS at L 0.13 um leaked from VREF.
- **Fix:** divider switches at L 0.2 um (4x less), a higher-resistance fast string (49 um switch): 0.21 uA at ff, 1.26 V, 110 C.

### 7. Tap-gate leakage: VDIV -11 mV, kick -30.3 mV at ff
- **Failed:** scratch R3 kick run (2.9 pC alternating, 8 MS/s): VCM -30.3 mV from 0.4*VREF at sampling, ff (budget 30).
- **Cause:** the tap gate at 8/0.2 um: this NMOS leaks more at longer L (ff, 110 C, 0.5 V: 2.3, 7.2, 18.6 nA/um at
  0.13, 0.2, 0.5 um): ~80 nA out of the 112 kohm tap.
- **Fix:** 4/0.13 um (12 nA): VDIV -3 mV at ff; kick at sampling +12/-22 mV (ff), +15/-18 (tt), +/-16 (ss), < 0.1 mV/ns.

### 8. Bench faults
- **vcm_loop:** vcm_buf_core alone: "unknown subckt" (signoff writes only listed cells). Fix: vcm_buf too (kick test).
- **vcm_wake:** the 10 mV search caught the parking edge (fix: before parking only); the final value at 1.8 us drifted
  (CF, tau ~1.1 us; fix: 5 us, final at 3.6-3.98 us); the IBIAS ammeter's sign was wrong (fix: corrected).

## Block: sw_in (input switches and phase generator)
Runs of bench/sw_in_track.sp unless stated otherwise.

### 1. A plain TG cannot meet R4 at slow cold
- **Failed:** plain TGs (MSB 38.4/38.4 um), slow_1v14_m20: tau_mid_ps 1147, tau_0p6_ps 1201, 32 ps at 0.1 V:
  tau_spread_ps 1170 (budgets 100, 30 ps).
- **Cause:** at ss, 1.14 V, -20 C, Vtn + |Vtp| with body effect exceeds VDD: 84 kohm.um at 0.6 V against 0.7 at the
  rail, 85x at any P/N; width alone: ~1.7 mm a device for the MSB, past the 50 uW and 0.6 ns budgets.
- **Fix:** a 1.18 pF bootstrap lifts the NMOS gates to VIN + 0.85*VDD (0.98 V, slow), PMOS at VSS, P/N 1/2: tau 47..58
  ps over 0.1..1.1 V, tau_mid_ps 57, tau_spread_ps 11.3 at slow cold, 3x less width (MSB 25.6/12.8 um).

### 2. Phase generator too slow: TRK to EN_DRV 0.8 ns
- **Failed:** t_trk_to_drv_ps 799 at slow_1v14_m20, 598 at typ (budget 600 at slow).
- **Cause:** two stages too many to PHI_TOP; g fell 60..100 ps after h (pull-down gated by h, a 1.6 V swing); a
  0.3 um sense NMOS.
- **Fix:** PHI_TOP = INV(NAND3(TRK, pdb, w)); skewed stages; hg drives g's 32 um cascoded pull-down; 2 um sense:
  t_trk_to_drv_ps 540 (slow), 397 (typ), 306 (fast); both gaps >= 111 ps at fast.

### 3. Bench: the tracking error read the sampling edge
- **Failed:** track_err_lsb -47 LSB read at PHI_TOP's 50 %, +0.54 LSB at fast at TRK's, alike after up and down steps.
- **Cause:** TRK's edge bumps PHI_TOP +12 mV (its driver's Miller capacitance), kicking TOP and, behind it, the plates,
  which had settled to 0.01 LSB.
- **Fix:** read as the TRK source starts to fall; TOP's charge scored as samp_err_lsb: track_err_lsb -0.006 (slow),
  -0.007 (typ), +0.04 (fast).

### 4. The top switches' charge did not cancel
- **Failed, cause, fix:** samp_err_lsb's offset came from the twin switch's charge split, outside sw_in: C7.

### 5. Twin-switch offset with mismatch: 2 of 30 past 0.25 LSB
- **Failed:** typ, 30 mismatch samples (66dc271 plus the row): TOP against REFH -0.29 to +0.26 LSB, sigma 0.131 LSB.
- **Cause:** the kit's length mismatch (~2 nm a device) on the 72 um switches: the charge goes with W x dL, not area.
- **Fix:** none in the circuit (R2 sets W): an offset, 1/20 of the comparator's 3 LSB sigma; the own row judges its
  sigma (<= 0.25 LSB, 12 samples).

### 6. Bootstrap voltages past 1.65 V (R14)
- **Failed:** swin_dev_volts (meas/dev_volts.tcl, 66dc271): 1.67 V (slow), 1.69 V (typ, fast) on mzk's VGS, then
  1.71 V on mgc's VDS.
- **Cause:** at track start hg let cbn go before g was charged (cbn -0.43 V under mzk's gate); at track end mgd pulled
  gx while mpc still joined g (2.1 V) to Cb.
- **Fix:** cbn's own hold hc = NAND(t, s); mzk gated by t: worst 1.60 V (slow), 1.58 (typ), 1.51 (fast), mgc's VDS;
  tau at mid-rail 57 -> 60 ps at slow; every other sw_in row met.

### Bench faults
- **dac_weights:** `alter @vb0[acmag] = 1` left every transfer 0 (fix: `alter vb0 acmag = 1`); `let h[k]` in each AC
  plot went with `destroy` (fix: h in the const plot, values copied through a variable); no `sum`: mean x length.
- **sw_in_track:** `wrdata dev_volts.dat n_* p_*` parsed as arithmetic, no record. Fix: the names listed.

## Block: comp (comparator)
Runs of comp_decision, comp_offset and comp_noise at the three corners.

### 1. CMP never toggled: a latch memory
- **Failed:** first cut, comp_decision at typ, +/-1 mV alternating: CMP stayed 0, OB winning within 0.25 ns.
- **Cause:** a NAND SR latch on OA/OB loads them by the state it holds: more than 1 mV with an early latch (2).
- **Fix:** an inverter on each of OA and OB, then a NOR SR latch: equal loads at every decision.

### 2. Offset sigma 11 mV: the latch fired too early
- **Failed:** comp_offset, 30 samples at typ: sigma 11.1 mV (limit 5, budget 3).
- **Cause:** MP5/MP6 (2u, 4u x 0.2u) weak against the 1u x 0.2u latch NMOS: it fired at DP/DN 0.25-0.5 V, gain ~1.5
  (mm_ok runs, rms: latch pair 9.3 mV, input pair 2.0, MP5/MP6 2.1, reset 0.4).
- **Fix:** MP5/MP6 8u x 0.2u, long latch NMOS (0.2x at 1u x 0.5u, 0.33x at 2u x 0.5u): 2.9 mV (12 samples); 1u x 1u,
  MT1 4u, the pair of 3: 2.0 mV (20); the final cell 2.08 mV (30).

### 3. A short-channel pair did not help
- **Failed:** 16u x 0.25u (the 4 um2 of 8u x 0.5u): 3.4 mV against 3.0 mV (12 samples, same seeds).
- **Cause:** the kit's length mismatch, 2 nm a device, not scaled by area: 0.8 % of current at 0.25u.
- **Fix:** 16u x 0.5u (1.1 mV of threshold mismatch); input ~13 fF in reset, 60-80 fF evaluating (<= 3.4 % of 2.4 pF).

### 4. Noise over budget
- **Failed:** comp_noise: 270 uV rms at typ with CD = 3u x 3u (budget 250 uV).
- **Cause:** noise ~ 1/((gm/Id)*C_D*V_x), C_D ~45 fF; MT1 2u gave 251 uV for the slow-cold cost of CD's 239 uV.
- **Fix:** CD 4.5u square (31 fF): 239 uV at typ, +0.2 ns at slow cold (1.47 -> 1.65 ns); 308 uV at fast hot (see 7).

### 5. Both latch outputs tripped the inverters
- **Failed:** fast hot, 10 uV (ideal static inputs): decisions alternated 0, 1, 0, 1; CMP swung before each decision.
- **Cause:** OA and OB sag together to 0.58 V, below the inverters' 0.62 V: SA and SB both rose, the NOR latch's kick
  favoured the opposite decision.
- **Fix:** inverters skewed to 0.52 V (PMOS 0.5u, NMOS 1.5u): steady at 10 uV at every corner; +0.14 ns at slow cold
  (1.65 -> 1.79 ns), won back by 6.

### 6. Slow regeneration, then power over budget
- **Failed:** 1u x 1u latch NMOS: 1.79 ns at slow cold (budget 2.0); 1.5u x 0.75u: 1.50 ns, 63.5 uW at fast hot (60).
- **Cause:** 1u x 1u has little gm for its load; a stronger pair fights MP5/MP6 harder (latch 16 -> 21 uA at typ).
- **Fix:** latch NMOS 1.5u x 0.75u, MT2 1u x 0.13u: 1.57 ns at slow cold, 59 uW at fast hot, 51 uW at typ.
- **Tried and dropped:** a latch tail gated by DP and DN: 21 -> 6 uA, but 2.05-2.36 ns at slow cold.

### 7. Noise at the ADC input over budget (R12)
- **Failed:** through alpha (~0.69, C11): 348 / 283 / 448 uV rms at the input (typ / slow / fast; 239 / 195 / 308 at
  the comparator), against 300 uV.
- **Cause:** CD was sized for 250 uV at the comparator, typ; at fast hot integration is short (0.43 ns), kT high; the
  16u pair had gm/Id to spare at a wider width.
- **Fix:** pair 56u x 0.5u (5.7 against 9.1 nV/sqrt(Hz), fast), CD 6u, MR 1u: 215 / 178 / 271 uV; alpha 0.687 -> 0.664
  (178 fF evaluating). 1.27 / 1.61 / 1.14 ns, 1.42 mV (30 samples), 84 uW at typ; runs of commit 140caba's cell.

### Bench faults
- `.meas tran x param='tr0*1e9'`: "Undefined parameter [tr0]" (fix: in .control); a transient's `save` left `noise`
  with "no data saved" (fix: save all); vectors unseen after `setplot noise1` (fix: made in the const plot).

## Bench: vcm_kick (R3)
Runs at the three corners; the circuit met its budget at once.

### 1. 4 min 21 s a corner
- **Failed:** `.tran 20p`: 4 min 21 s at typ, near the 5-minute cap.
- **Cause:** ngspice caps the step at TSTEP: ~58 000 steps over 1.16 us, though VCM moves slowly between edges.
- **Fix:** `.tran 100p`: every figure within 0.02 mV and 0.002 mV/ns of 20 ps at typ; 1.4-1.6 min a run, two at once.

### 2. Slope window caught the sampling edge
- **Failed:** the slope over 1 ns ending 50 ps before PHI_TOP's crossing: 0.091 mV/ns at typ (conversion 2), against
  the loop's own 0.069 mV/ns.
- **Cause:** PHI_TOP's overshoot to ~1.23 V and fall, from ~0.1 ns before the crossing, reach VCM through the 48 um
  switches' overlap: ~0.6 mV in 0.1 ns.
- **Fix:** the window ends 0.2 ns before the crossing, on VCM's settling alone (the feedthrough is common to TOP, REFH).

## Model and logic (model/, tests/logic/, flow/)

### M1. comp_offset's search stopped silently at its range's edge
- **Failed:** with one integration capacitor of the comparator at a tenth of its area, comp_offset printed
  vos_mv = 19.995 (typ): the edge of its +/-20 mV search, not the trip point (54 mV).
- **Cause:** a fixed bracket with no check that the result lies inside it.
- **Fix:** the search runs over +/-100 mV (15 halvings, a 6 uV bracket) and fails the run at the edge.

### M2. The first .noise of dac_weights ran no analysis
- **Failed:** "Noise input source vvcm has no AC value", then no plot noise2 (typ).
- **Cause:** .noise needs an input source with an AC magnitude.
- **Fix:** `alter vvcm acmag = 1` before the two noise analyses; each total is read from the current plot.

### M3. The model bench could not start the staircase beside its block runs
- **Failed:** "can't read output from command: standard output was redirected" (model_agree, typ).
- **Cause:** a Tcl pipeline opened for reading whose output goes to a file.
- **Fix:** the staircase's ngspice is opened for writing (`open |... w`); closing the pipe waits for it.

### M4. sar_ctrl's outputs missed the 0.751 ns clock-to-output in the flow
- **Failed:** boost arrived 1.38 ns after CLK at slow (-0.63 ns); with boost registered, every registered
  output still missed by 0.08-0.12 ns (make logic-flow, slow 1.08 V 125 C).
- **Cause:** boost was combinational from its counter; the budget (flip-flop plus buffer) had no room for the
  two-level clock tree (0.40 ns at slow with buf_4) or the flow's output port buffers (0.10 ns).
- **Fix:** boost registered from the counter's next value (cycle for cycle the same), a buf_8 clock tree
  (0.31 ns), no output port buffers: setup slack +0.080 ns.

### M5. `make build` built neither the model nor the logic bench
- **Failed:** `all build: ... $(MODEL) $(LBENCH)` listed nothing new; found in the house-style pass.
- **Cause:** make expands a rule's prerequisites when it reads the rule, and MODEL and LBENCH were defined below it.
- **Fix:** both names are defined at the top of the Makefile, with the others.

### M6. The plots found no wake word at code 0
- **Failed:** doc/plots.py stopped on wake/typ_1v20_27_code_0/post.log (CI run on c7101ba).
- **Cause:** the wake post pads the code to four places ("code    0"); the pattern took one space.
- **Fix:** the pattern takes any run of spaces before the code.

### M7. The first linearity run measured its own histogram
- **Failed:** DNL -0.34/+0.32 LSB at typical with 32 conversions a code (make linearity, commit 0177bd9).
- **Cause:** a histogram of 32 hits a code spreads by 1/sqrt(32) = 0.18 LSB a code by itself.
- **Fix:** 256 conversions a code (0.06 LSB): DNL -0.24/+0.11 LSB (commit dc3cc1a).

### M8. Long model records near Nyquist leaked (R20)
- **Failed:** ideal parameters, noise off, 16384 points at bin 8191, -0.5 dBFS: 58.42 dB against 61.47 dB for the
  ideal quantiser on the same instants, the largest spur beside the tone (model, tb_model at af01169; the review
  read 57.2 dB on its own record).
- **Cause:** the clock's delay T/2 is rounded to the 1 fs precision, so its edges drift from (k + 1/2) T by about
  6e-8 of the elapsed time, while the stimulus took its time from the simulated clock and its frequency from the
  nominal rate: the tone moved by about 8191 x 6e-8 bins over the record.
- **Fix:** the bench counts the clock's rising edges and sets VIN for edge k at (k + 1/2) T. The same record reads
  61.47 dB, every word the ideal quantiser's (tests/model.test, model-1.1 and model-1.2).

### M9. The model was blind to a near-Nyquist input (R19)
- **Failed:** the model took one sampling error (the larger of sw_in_track's two steps), no memory, tau at 0.1 to
  1.1 V only, and VIN at the clock edge as sampled; nothing compared it with transistors off code centres. Its sample
  came about 1 ns early: the top switch opens 1070 ps after the CLK edge (bench/sw_in_aperture.sp, typ), 4 LSB at
  the record's 5 mV/ns. With that delay and the bottom plates' lag (60 ps), the first model_agree run with 8
  near-Nyquist conversions read nyq_diff_max_lsb = 1, the model one code outward on all eight (965/964, 59/60, ...;
  typ, commit 1c9f6fd, model and extracted core).
- **Cause:** the sample also lags by the tracking current's drop across the top switch, (TOP - REFH)/alpha: the
  sampling lag is 218-226 ps at typ, not 53-66 ps; and a straight line over the 1 ns aperture misses the sine's
  bend by about 0.1 LSB.
- **Fix:** the model samples VIN at the CLK edge plus t_samp, less tau_samp(VIN) times the slope there (sw_in_track's
  tau_samp_fNN_ps, at 2 ... 98 % of VREF at every corner), with VIN's curvature over t_samp, and a sampling error
  by the step from the last sample (e_up, e_dn). Second run: every code equal, staircase and near Nyquist (typ,
  commit b118d3a).

## Layout: comp (layout/comp.py)
`signoff run` of a configuration listing one leaf at a time (`--only drc,lvs`), then `signoff extract`; figures
are extracted wiring capacitance (capacitance only), from the run named in each note.

### L1. Small Metal1 landings (M1.d)
- **Failed:** comp_latch's first cut: 33 of 'Min. Metal1 area 0.09 um2' on the strips of the 0.3-0.5 um devices and on
  every gate contact that no other Metal1 joins.
- **Cause:** a 0.21 x 0.29 um Via1 landing on a 0.3 um strip is 0.06 um2; a 0.29 um square contact pad 0.084 um2;
  en_x (xen_na/xen_nb's shared strip, no via) 0.08 um2.
- **Fix:** landings 0.16 um longer away from the row; contact pads 0.33 x 0.29 um (lengthened to 0.32 um in y they came
  0.17 um from the PMOS strips: 108 of M1.b); a Metal1 patch on en_x.

### L2. Two substrate-tie vias 0.2 um apart (V1.b)
- **Failed:** 3 of V1.b on the axis under the NMOS sources.
- **Cause:** each half put its VSS Via1 0.1 um off the axis, so a device and its mirror image made two cuts 0.01 um apart.
- **Fix:** both halves' VSS vias on the axis: one cut.

### L3. Gate stub beside a strip landing (M2.b)
- **Failed:** 4 of M2.b (0.203 um against 0.21) at xpdi_n, the 0.3 um inverter of PD.
- **Cause:** on a 0.3 um device the strip's Via1 (0.145 um into the active) and the gate's Via1 (0.33 um past it) were
  close on a diagonal.
- **Fix:** strip vias 0.1 um from the edge away from the gate, their landings out of the row.

### L4. The latch tail's source fed through the substrate (LVS)
- **Failed:** "the device at (14.705, 0) reaches the rest of its net only through the well or substrate".
- **Cause:** xmt2 sits on the axis and splits the substrate tie in two; the right piece (clock gating, xmt2's source)
  met VSS only through the substrate. Then 2 of M1.b: the jumper's Via1 pad 0.04 um from the tie's Metal1.
- **Fix:** a Metal3 jumper over the tail joins the two ties; its Metal1 0.4 um high, flush with the pad.

### L5. Cross-coupling risers 0.29 um long (LVS, M4.d)
- **Failed:** comp_latch: 24 nets against 22; OA, OB and CMPB unmatched; 2 of M4.d.
- **Cause:** the part of the OA (OB) and CMPB (CMP) risers that crosses the axis was drawn by a helper that took the
  far end as a via list's end and drew a 0.29 um stub.
- **Fix:** those risers drawn from track to track: 31 devices and 9 ports match.

### L6. DP and DN 0.8 % apart
- **Failed:** comp_pre's first clean cut: DP 24.626 fF, DN 24.828 fF of wiring (`signoff extract`); DN-INN 2.843 fF
  against DP-INP 2.625.
- **Cause:** the halves are mirror images, but the straps that join each net's two rails sit at opposite ends: DN's
  end had the TS rails, the INN strap crossing the outer rail and xmr2's drain riser 0.6 um beside the INN strap; DP's
  end had none of them. The same flip of the whole cell read the same figures, so Magic is not the cause.
- **Fix:** the left end drawn as the right end turned about the rows' centre (straps, the outer and TS rails past
  them, VSS where VDD is), the reset risers moved beside ACTN's: DP 25.443, DN 25.450 fF (0.03 %).

### L7. OA and OB 5.7 % apart
- **Failed:** comp_latch: OA 20.069 fF, OB 21.247 fF of wiring; SA 17.263, SB 17.320.
- **Cause:** the Metal4 risers that cross the axis cannot share x; OB's (11.6 um) had SA's beside it over 12.6 um of
  run, OA's (11.0 um) no neighbour.
- **Fix:** the risers in the order CMP, SA, OA, OB, SB, CMPB, so each is the other half's turned end for end:
  OA 21.092, OB 21.085 fF (0.03 %), SA 17.252, SB 17.290 fF (0.2 %); then L8.

### L8. Decision time 2.71 ns at slow on the extracted comparator
- **Failed:** the first whole `signoff run signoff/comp.toml` (DRC 0, LVS matched): comp_decision 2.7105 ns at
  slow_1v14_m20 (limit 2.5), 2.1366 at typ, 1.9781 at fast; the schematic's 1.61, 1.27, 1.14.
- **Cause:** every Metal3 track ran the core's full 13.7 um and OA's lay beside SA's and OB's in each channel: OA 21 fF,
  SA 17 fF of wiring, OA-SA 7.5 fF and OA-OB 5.8 fF, both switching against OA (Miller). Slow, one run each with a
  net's wiring moved onto VSS: OA, OB, SA, SB 1.77 ns; DP, DN, TS 2.62 ns: the latch's wiring, not the preamplifier's.
- **Fix:** tracks only as long as their terminals, OA's never beside SA's or OB's over one stretch, LS straight down to
  xmt2 on the axis (no track): OA 6.28, OB 6.25, SA 2.97, SB 2.97 fF; comp_decision 1.4701 / 1.8969 / 1.3049 ns
  (typ / slow / fast, extracted), SIGNOFF PASS.

### L9. ACTN's Metal3 jog beside the tail's parking switch (M3.b)
- **Failed:** the first cut of xmts and xmtk on the axis (`signoff run signoff/comp.toml --only drc,lvs`, LVS matched at
  once): 2 of M3.b (0.21 um) at (36.947, +/-0.409).
- **Cause:** ACTN's 0.2 um Metal3 jogs from the switch's gate vias to its drop onto Metal2 left a 0.1 um notch beside
  the vias' 0.38 um pads.
- **Fix:** the jogs 0.4 um wide and the drop 0.38 um, flush with the pads: DRC 0, LVS 9 devices and 7 ports matched.

## Sign-off time (2951d4c to a8dc122)

### T1. The sign-off took 1.7 times its aim
- **Failed:** a fresh clone's `.ci/run` of 2951d4c took 3088 s on 8 cores and 18 280 CPU-s, against the aim of
  30 minutes (about 14 400 CPU-s). The whole-converter decks (four staircases, model_agree's three, six wake runs)
  took about 12 300 of it.
- **Cause:** with no fourth argument, ngspice's largest time step is `.tran`'s first (20 ps), so every clock
  period cost at least 520 points however quiet the circuit was between edges.
- **Fix:** `.tran 20p {tstop} 0 {tmax}` with tmax = 300 ps in bench/staircase.sp and bench/wake.sp. Measured on
  this machine (signoff sim, one ngspice a run, the machine loaded with eight or more):

| deck, corner | largest step | points | CPU-s (96 and 120 MHz runs) | codes | p_active_mw (96 MHz) |
|---|---|---|---|---|---|
| staircase, typ | 20 ps | 126 316 | 2000 | every code exact | 0.2273 |
| staircase, typ | 100 ps | 54 635 | 1245 | every code exact | 0.2270 |
| staircase, typ | 300 ps | 45 374 | 1134 | every code exact | 0.2268 |
| staircase, slow | 300 ps | | 1122 | every code exact | 0.1984 |
| staircase, fast | 300 ps | | 1090 | every code exact | 0.2610 |

  VCM over the whole typ record differs from the 20 ps run's by at most 55 uV. The truncation-error control still
  takes small steps through every edge and decision; 100 ps gains little over 300 ps because there it already sets
  the step. The wake deck at 300 ps, with the drawn comparator extracted: 630-639 CPU-s for its two runs (codes 1023
  and 0) a corner, about 600 each before; t_wake_ns 638.9 and bad_words 0 at every corner, as before.
  Tried and not kept: KLU in place of SPARSE (6% in a trial before 2951d4c; not run again here, since .noise breaks
  with it and the decks share one option set). The drawn comparator, 56 finger instances where the schematic had
  two, costs the staircase pair 5% (1 192 against 1 134 CPU-s at typ). Where the rest went, and what was done:
  - the planted comparator fault reran the nine SNDR runs (about 900 CPU-s); with the comparator drawn its
    schematic slip is caught by LVS in seconds (signoff/comp.toml);
  - sw_in_track ran 18 times a sign-off (three corners, twelve mismatch samples, the model bench's block runs) at
    about 90 CPU-s: T2 cut it to about 33;
  - the model bench's block runs: T2's steps for comp_offset, comp_noise and dac_settling (about 70 CPU-s a run).
  Added in the same span: model_agree's eight near-Nyquist conversions (R19, about 280 CPU-s a corner at 300 ps),
  signoff/mismatch.toml (R18, 454 CPU-s), signoff/comp.toml (160 CPU-s). The result, CI's `.ci/run` on a clean clone of
  a8dc122: 1526 s of wall time and 9 409 CPU-s (bash's times of the check), against 3088 s and 18 280 before; every
  configuration SIGNOFF PASS.

### T2. The block benches stepped finer than their figures need
- **Failed:** the same cost in the block runs that the model bench repeats at every corner and sample: sw_in_track
  87-107 CPU-s a run, dac_settling 46, comp_noise 35-44, comp_offset 16, vcm_kick 113-130 (signoff sim, one
  ngspice a run, typ, slow and fast, the machine loaded).
- **Cause:** the same as T1: no largest step, so `.tran`'s first argument (5-20 ps) set every step.
- **Fix:** a largest step each, kept only where every figure of the bench stays put at all three corners:

| bench | largest step | CPU-s a run, before -> after | the figures against the finer run |
|---|---|---|---|
| sw_in_track | 300 ps (was 20) | 87-107 -> 30-36 | taus within 0.3 ps, track and sampling errors within 0.002 LSB, vdev within 1 mV |
| comp_offset | 300 ps (was 20) | 16-20 -> 8-9 | trip points within 10 uV (3 mismatch samples at typ; nominal at slow and fast) |
| comp_noise | 50 ps (was 10) | 35-44 -> 18-20 | t_int within 0.5 ps, vn_in_uv within 0.1 uV |
| dac_settling | 10 ps (was 5) | 46 -> 27 | t_settle within 0.3 ps (20 ps read 4 ps early at fast, so not taken) |
| vcm_kick | 1 ns (was 100 ps) | 113-130 -> 61-67 | VCM errors within 0.01 mV, slopes within 0.001 mV/ns |

  comp_decision (10 ps) and comp_regen were tried and left as they were: at 50 ps comp_decision read 16-30 ps
  early. pd_current at 1 ns saved 17% on one run a sign-off, not worth a change.

### T3. Two planted faults' layouts collided in the temp folder
- **Failed:** CI's `.ci/run` on a clean clone of 7cdbc74: spec 41 of 41 met, but the faults tg_before_top_switch and
  comp_cd1_drawn_small failed their build (no catch): "FileNotFoundError: '/tmp/ptap1_code_pre.py'" as
  layout/sw_in.py and layout/comp.py loaded the kit's PCell library.
- **Cause:** the library preprocesses each PCell's code into a file of fixed name in the temp folder and removes it;
  signoff builds the faults' copies side by side, so one build removed another's file.
- **Fix:** each layout script loads the library through a temp folder of its own (tempfile.mkdtemp, removed at exit);
  sw_in.py and comp.py then drew side by side without a fault.

## Bench: comp_decision (the third review's minor finding after R21)
`signoff sim signoff/comp.toml comp_decision --samples 0` at the three corners (comparator drawn and extracted), and
at typ in signoff/breve.toml; commit 07a997c and the one after it.

### B1. The "DAC load" was an ideal source
- **Failed:** the third design review: the row says "with the DAC load", but INP and INN hung on ideal sources
  through 330 ohm into 2.4 pF to VSS, not on TOP (3.55 pF, floating) and REFH; the kickback went back into the sources.
- **Cause:** the overdrive and the common mode were written as ideal differential sources at the comparator, not
  as conversion makes them: charge held on the array after its switches open, moved from the bottom plates.
- **Fix:** TOP and REFH as cdac_core has them, in kit parts: 1024 cap_cmim units (m = 1024) and the 0.97 pF
  attenuation pair a side, the top switch and twin to VCM from PHI_TOP (a kit buffer), the bottom plates through a
  20 ohm rppd, the hold through its own, the extracted wiring as cparasitic; each eight-cycle segment samples VCM for
  2.25 ns, then the plates step by 1 mV/alpha. t_dec_ns 1.4517 / 1.8639 / 1.2959 (typ / slow / fast, was 1.4701 /
  1.8969 / 1.3049), 1.4519 at typ in breve.toml (was 1.4704); overdrive 0.996-1.009 mV. The whole extracted core in
  its place (a scratch deck, typ): 1.4503 ns at twice the CPU. The load drawn in costs 1.21-1.30x the old deck's
  ngspice CPU in comp.toml (41-47 against 34-37 s, the two decks run side by side), 0.98-1.02x in breve.toml.

### B2. The lumped load's first cut sampled a 33 uV pedestal
- **Failed:** overdrive 0.95-0.97 mV in even cycles and 1.02-1.04 mV in odd ones at typ (0.91-0.93 and 1.06-1.09 at
  fast); the whole extracted core in its place read 0.993 mV both ways.
- **Cause:** the bit lines' 496 fF of wiring to VSS was left out while the hold's bottom plate kept its mirror
  (495 fF): the switch pair's charge split unlike on TOP and REFH.
- **Fix:** 495.6 fF on the bottom-plate node: 0.9994-1.0005 mV at typ, every polarity and common mode.

### B3. comp_noise's operating point failed at slow on the drawn comparator
- **Failed:** signoff sim comp_noise at slow_1v14_m20 (and the model bench's block run of it) sat over 10 CPU-minutes
  in ngspice's pseudo-transient operating point after gmin and source stepping had failed; typ and fast ran. The
  schematic comparator converged at slow, with dynamic gmin stepping.
- **Cause:** the deck's fourth part, a fourth comp_pre in reset for its input capacitance, has its tail node TS held
  only by subthreshold leakage at -20 C; with the extracted preamplifier (56 finger instances and its dummies on TS)
  the whole deck's operating point no longer converged, though that part alone converged at once. A nodeset on TS,
  pinned DP and DN, its own INN source and more iterations did not help.
- **Fix:** the fourth part is gone, with its figure cin_rst_ff (the reset input capacitance, a datasheet figure of no
  row); the loading of TOP and REFH in reset stays measured as alpha_rst. comp_noise at slow: 164.7 uV at VIN, 25 CPU-s.

### B4. Operating points failed at slow on the drawn comparator
- **Failed:** at slow_1v14_m20 (signoff sim, then CI's run on 2cf4875): vcm_kick, wake at code 0 and the model bench's
  dac_settling block run in one mismatch sample stopped with "Transient op failed, timestep too small" after gmin
  and source stepping; comp_decision, comp_offset, dac_settling and the staircase at slow, and every bench at typ
  and fast, ran.
- **Cause:** as B3: comp_pre in reset (every deck starts there), its tail node TS held by subthreshold leakage
  alone at -20 C. With 1 Tohm more to ground TS settles at 0.26 V instead of 0.50 V: that is how weakly it is held.
- **Fix:** `rshunt=1e12` in the [spice] options of every configuration (1 pA a volt from each node to ground):
  vcm_kick at slow 21.80 mV and -0.114 mV/ns, the schematic comparator's figures; comp_decision 1.452 ns and
  comp_noise 199.8 uV at typ, as without it. A comparator that holds TS in reset, so that no run needs the shunt,
  goes with the next layout change of comp_pre: B5, and what the shunt still covered, B7.

### B5. A plain switch on TS cost 8 % of the decision time
- **Failed:** the first device to hold TS in reset, so that B4's rshunt could go: a 1 um NMOS from TS to VSS gated by
  ACTN. comp_decision 1.7052 ns at slow_1v14_m20 against 1.5779 with TS floating, the comparator's power 78.7 against
  70.0 uW (schematic comparator, no rshunt: signoff's deck of `signoff sim signoff/comp.toml comp_decision
  --schematic`, commit c1bab68, rerun by hand with each variant).
- **Cause:** in conversion TS never sits low: each evaluation leaves it at VDD, and in reset the pair, draining into
  DP and DN, brings it down only to its own threshold, 0.79-0.84 V at slow. Parked at VSS, TS has to be charged
  back by ~0.8 V through the tail before the pair conducts. A long switch gated by ACTN (0.15 x 10 um) droops TS less
  but loads ACTN, the timed edge: 1.6396 ns.
- **Fix:** a 0.3 um switch gated by ACTN (xmts) in series with a 0.15 x 10 um NMOS gated by VDD (xmtk): TS in the
  operating point at slow 1.7e-5 V (0.495 V floating), but a 5 ns reset takes it down only 60-80 mV (to 0.72-0.77 V
  at slow): 1.5935 / 1.2591 / 1.1323 ns (slow / typ / fast, same decks; 1.5779 / 1.2479 / 1.1257 floating). Drawn on
  the axis beyond the n-well (commit 17ebf16; L9). On the extracted comparator, `signoff sim signoff/comp.toml
  comp_decision` at the three corners: 1.8917 / 1.4714 / 1.3087 ns (slow / typ / fast; commit 17ebf16, no rshunt),
  against 1.8639 / 1.4517 / 1.2959 (commit c1bab68, rshunt); the rest is the drawn wiring (ACTN +2.0 fF, DP and DN
  +1.07 fF each, `signoff extract`). rshunt then left every configuration (it came back with B8).

### B6. comp_offset's 300 ps step put a large trip point 0.1 mV off
- **Failed:** the model bench on the planted fault comp_cd1_drawn_small (CD1 drawn 2 x 2 um) at fast_1v26_110: its
  block run comp_regen stopped ("decision later than the evaluation window") at 100 uV about comp_offset's trip
  point, 58.957 mV; so did CD1 at 6 x 2 um (41.287 mV). A stopped run is no catch.
- **Cause:** T2's largest step of 300 ps was checked on trip points of a few mV only. At 59 mV the same search read
  58.957 mV with 300 ps, 58.945 with 100 ps and 58.841 with 20 ps (41.287 against 41.214 at 6 x 2 um): 0.07-0.1 mV
  off, most of comp_regen's 100 uV (scratch copies of the fault bench's own block decks, extracted comparator).
- **Fix:** the search takes 20 ps while |vd| > 5 mV and 300 ps below, where T2's 10 uV holds (bench/comp_offset.sp):
  comp_regen then runs at 58.841 mV (t_dec_1m 1.264 ns, tau_regen 260 ps), and the fault's model runs complete.
  comp_offset_sigma's 30 samples at typ read the same trip points to 0.01 uV (1.005505 mV), at 685 CPU-s against 493
  (`signoff sim signoff/breve.toml comp_offset`, commits 387396e and 17ebf16, the machine loaded): +39 % a run.

### B7. dac_settling's operating point failed at slow once rshunt was gone
- **Failed:** `signoff sim signoff/breve.toml dac_settling --corner slow_1v14_m20` (and signoff/cdac_core.toml's) and
  the model bench's dac_settling block run in samples 2 and 3 at slow: "Transient op failed, timestep too small"
  (commit 17ebf16, TS held by B5). With TS floating (commit c1bab68's comparator) and no rshunt the nominal deck and
  sample 3 converged, sample 2 not. typ and fast converge.
- **Cause:** in track, nodes that only leakage holds: in sw_in ym, between xyp2 and xyp1 (s and x high), at 1.226 V
  with VDD at 1.14 V, and hgm, between xhgp and xhgq (t high), at 0.27 V; the bootstrapped g and Cb's top plate,
  which hold charge by design; cdac_drv's NAND series nodes na (EN_DRV low). PSP103 as the kit compiles it for
  ngspice has a fixed 1e-15 S across its channel and nothing to its junctions (PSP103_macrodefs.include, GMIN), so
  ngspice's gmin never reaches these nodes; at -20 C their leakage is femtoamperes, and the operating point converges
  or not by chance: 1 Tohm on ym alone, or hgm alone, restores the nominal deck, and so do unrelated small changes.
- **Fix, proposed for sw_in (drawn in parallel, not in this branch):** xyh, 0.3 um NMOS from ym to VSS gated by s, and
  xhgh, 0.3 um NMOS from hgm to VSS gated by t: each is on only while the PMOS above its node is off, so no static
  current and neither gate's logic changes. With both in a scratch copy of sw_in: dac_settling at slow 0.8426 ns
  (breve.toml) and 0.8026 ns (cdac_core.toml), the model's sndr at slow 59.69-60.09 dB in all three samples
  (signoff sim, commit 17ebf16's tree). Not enough alone: with the planted fault comp_cd1_drawn_small in that copy,
  samples 1 and 3 still failed their operating point at slow, where the bootstrap, na and sw_in's xm1 remain held
  by leakage only. Open: a shunt like rshunt stands in for the junction gmin that PSP lacks; holding every series
  node of every gate is not a design practice.

### B8. Operating points failed at slow without rshunt, with every node of the design shunted
- **Failed:** after B7's proposal was built (xyk and xhgh: ym and hgm held at VDD in track by 0.3 um PMOS gated by
  h, so R36's order is kept) and dac_settling started in hold, `signoff sim signoff/breve.toml sw_in_track
  dac_settling --corner slow_1v14_m20,typ_1v20_27,fast_1v26_110 --samples 0` without rshunt: sw_in_track at slow
  (which starts in hold) and dac_settling at slow failed their operating point ("timestep too small").
- **Cause:** not a node of the design. On sw_in_track's slow deck, 1 Tohm from every node of sw_in and cdac_core
  (both extracted), the buffers' ports and every node of the deck still failed the operating point; so did
  rshunt = 1e15 and more gmin, source steps or iterations (itl1 1000, gminsteps 100, srcsteps 100). ngspice's
  rshunt = 1e12, which also reaches the nodes inside each device, converges (ngspice -b on copies of the run's deck,
  commit 696ea3e's tree). The kit's PSP103 build gives its junctions no gmin (B7).
- **Fix:** rshunt = 1e12 stays in every configuration, with that reason; the devices that hold TS, ym and hgm stay.
  Open in signoff/pending (rshunt, floating_nodes).
- **Then:** dac_settling's start in hold (TRK low for 2 ns) failed its operating point in the planted fault
  comp_cd1_drawn_small's copy at typ, sample 1 ("trouble with node vin"; CI on c15ce46, a run that was no catch),
  where the deck's start in track converges and the fault is caught (34.9-35.0 dB; `signoff sim signoff/breve.toml
  model --corner typ_1v20_27 --samples 2` on patched copies): the deck starts in track again, as before 0a5c08f.

## Block: sw_in, drain-source voltage while conducting (R16)
Runs of bench/sw_in_track.sp (sw_in schematic, the core extracted), figure vds_on_max_v of meas/dev_volts.tcl: the
largest |VDS| of a sw_in device while its |drain current| exceeds 1 uA; limit 1.32 V. Attempts on 2ccd8ae.

### 7. The g-line cascode conducted with 1.60 V across it
- **Failed:** vds_on_max_v 1.6045 V (slow), 1.5805 (typ), 1.5158 (fast): xmgc at the track end with VIN at VREF.
  Below it: xmsn 1.379 V (slow), xhcn 1.441 V and xxn1 1.417 V (fast).
- **Cause:** hg = INV(t) started mgd as cbn began to fall: gx was at 0.3 V with g still at 1.9 V (slow). hcm and xm1
  floated 0.18 V under VSS: the lower device of each stack let go last and left its channel charge there.
- **Fix:** hg = NOR2(t, cbn): mgd starts at cbn ~0.2 V, once Cb has carried g down by VIN; h next to x in x's
  stack; hcm held at VSS by tgb in hold (attempts in 8 to 10).

### 8. Attempt 1: s kicked to 1.67 V, the boost 33 mV low
- **Failed:** NOR2 hg, and hc's and x's later inputs (s, h) next to the output: 1.3771 V slow (xmsn at track start,
  1.3 uA), 1.4365 V fast (xyp1 at PD); swin_dev_volts 1.676 V fast; g 2.216 V for 2.249 at fast, VIN 1.26 V.
- **Cause:** s, held only by xmsn in cut-off, took hc's rise through xhcn's gate; at slow xmsn charges s to VDD - Vtn
  in a 1-2 uA tail for ns with g at 2.0 V; hgm's charge slowed hg's fall at track start, so mgd drained Cb.
- **Fix:** s restored to VDD (9, 10); xhgn 4 -> 12 um: g - VIN 1.005 V at fast, VIN 1.26 V (0.989 before R16).

### 9. Attempts 2 to 4: s restored through an inverter, its output kicked below VSS
- **Failed:** sb = INV(s) and a keeper on sb: 1.3325 V slow, 1.3699 fast (xsbp), swin_dev_volts 1.7615 V (s still
  over hc's stack); s moved to the VSS side, hcm held by tgb: 1.2948 slow, 1.3396 fast; keeper 0.5/1.5 um: 1.4519.
- **Cause:** s falls in ~30 ps at the track end and reaches sb's few fF through the gates of the inverter and the
  keeper: sb 80-190 mV under VSS while xsbp turns on.
- **Fix:** see 10.

### 10. Attempt 5: a skewed inverter, 13 mV short
- **Failed:** xsbn 1 um, xsbp 0.3 um: 1.3067 V slow, 1.3243 fast (xsbp).
- **Cause:** the kick comes late in s's fall, where xsbn no longer holds sb and xsbp is still weak.
- **Fix:** no inverter: the keeper's gate on hc, which falls only once g is up and rises at track end before g falls,
  so the keeper never fights xmsn and no small node follows s: 1.2618 V slow, 1.2846 typ, 1.3116 fast (159ccc5).
- **Left:** at fast the last 10-20 mV are the logic's own Miller overshoot (xhcp 1.3116 V when t's fall takes hc
  40-50 mV under VSS); xmni's VGS reaches 1.585 V at fast (was 1.516), as g now lags cbn's fall through mpc.

### 11. A stronger tgb pull-up to win back TRK to EN_DRV: 1.3248 V
- **Failed:** the wait for cbn adds 90 ps from TRK to EN_DRV at slow (571 -> 661 ps), 45 ps at fast, and leaves the
  planted fault tg_before_top_switch 2 ps under swin_phase_gaps at fast (97.85 ps; 74.14 before R16). xtgp1 2 -> 4 um:
  661 -> 614 ps (slow), gap 145 -> 121 ps (fast), but vds_on_max_v 1.3248 V at fast.
- **Cause:** the sharper t edge takes the next stages further past the rails (Miller), and h then rises only 89 ps
  after PHI_TOP at fast.
- **Fix:** none: xtgp1 stays 2 um; the longer TRK to EN_DRV and the fault's thin margin are left open.

### 12. 1.3425 V at ff, 1.26 V, -20 C (R36)
- **Failed:** `signoff sim signoff/breve.toml sw_in_track --corner fast_1v26_110 --schematic --samples 0 --at
  temp=-20` on c1bab68: vds_on_max_v 1.3425 V (xs3n1), xhgq 1.3404 V at 0.44 mA, xyp1 1.3365, xhcp 1.3244, xxn1
  1.3204; hg down to -0.163 V. No CI corner reached ff at -20 C.
- **Cause:** Miller kicks of fast input edges past a rail, each into a node whose holder lets go at that edge: cbn's
  1.26 V fall into hg through xhgq (held by a 1 um xhgk); TRK's rise into s3 through xs3n1 on top of its stack;
  PHI_TOP's fall into tgb; ym, between two off PMOS, floated to 1.42 V, so xyp1 turned on with 1.34 V across it.
- **Fix:** xhgq (cbn) to the VDD side of hg's stack and xhgk 1 -> 5 um: hg no lower than -0.046 V; the late inputs
  on top of the s3 and tgb stacks (w, pdb), the kicking ones (TRK, PHI_TOP) at the foot; the y pull-up pair swapped,
  so ym sits at VDD when s falls; xhcp 24 -> 10 um, xxn1 6 -> 3 um, xyn2 0.5 -> 2 um against the rest. Schematic,
  same command: 1.3102 V at -20 C (xhcp), 1.3004 V at fast 110 C, 1.2837 V slow, 1.2554 V typ, 1.1931 V at ss, 1.14
  V, 110 C; phase gaps 133 / 113 ps at ff -20 C. A first try with h at the foot of x's stack took xm1 under VSS at
  PD entry (xxn1 1.599 V): reverted. Rows swin_vds_on_cold and swin_dev_volts_cold run the fast corner at -20 C.

## Layout: sw_in (layout/sw_in.py)
`signoff run signoff/sw_in.toml --only drc` (or lvs), `signoff extract signoff/sw_in.toml sw_in`, and `signoff sim
signoff/breve.toml sw_in_track --samples 0` on the extracted switches (capacitance only), each named in its note.

### S1. pSD notches, stacked cuts and off-grid tracks (DRC)
- **Failed:** the first cut: 32 of pSD.b (0.31 um), 1 of M2.b, 2 of V1.a, 20 of metal3 off-grid.
- **Cause:** each PMOS PCell draws its own pSD, 0.04 um from its neighbour's at a 0.4 um device gap; two risers'
  rail stacks landed on a strip's Via1 on the same rail (overlapping cuts), the cbp stack 0.4 um from a cbp strip's
  landing; short tracks centred on an odd 2.5 nm.
- **Fix:** one pSD region over each well's PMOS row; risers and the VDD and cbp stacks kept 0.5 um from any rail
  landing of their net; track ends on the 5 nm grid: 0 errors.

### S2. The left n-well on no net (LVS)
- **Failed:** "port VDD lacks 24 sg13_lv_pmos body": the phase generator's n-well matched no net.
- **Cause:** the Metal3 strap that joins the two VDD ties across the cbp well was drawn between fixed ends, while its
  left stack had been moved off a VDD landing, out of the strap's reach.
- **Fix:** the strap drawn between the stacks where they land: 79 devices and 18 ports match.

### S3. The g line's wiring took 25 mV of boost
- **Failed:** the first clean cut (layout of 6ea9233, the deck of 3c51fec), extracted: g 49.1 fF of wiring;
  sw_in_track swin_tau_mid 95.9 ps at slow (82.5 on the schematic sw_in: 3c51fec with sw_in's layout key taken out,
  limit 100), swin_tau_spread 27.7 ps (19.5, limit 30), swin_track_err +0.120 LSB at fast (+0.064) and
  swin_sample_offset +0.143 LSB (+0.079).
- **Cause:** g's riser sat at the median of all its terminals, which the 22 switch-gate stubs put among the switches:
  g's tracks in three channels ran 31 um to it, beside BP5's riser (0.5 um apart over about 20 um: 4.3 fF) and
  gx's track; the cbp n-well took in the PMOS gate channel.
- **Fix:** each riser at the median of its net's channel stretches (each channel counted once), g's a pitch clear of
  its neighbours and laid first; the bootstrap's devices on g next to the switches; the cbp well no larger than its
  devices and tie: g 26.7 fF, cbp 13.7 fF (15.1). Figures on the extracted switches in README (g - VIN at mid-rail
  about 25 mV below the schematic's at each corner).

### S4. sw_in_track's device currents named by the schematic
- **Failed:** bench/sw_in_track.sp saved each sw_in device's drain current as @n.xsw.xn9.nsg13_lv_nmos[ids]; the
  extracted netlist names its fingers X0 .. X165, so those vectors do not exist once sw_in is drawn, and
  meas/dev_volts.tcl read the schematic's device list.
- **Cause:** the device list was written into the deck and the post.
- **Fix:** meas/sw_devices.tcl reads the netlist that runs (the run's cells.spice, or $SIGNOFF_NETLIST in the model's
  block runs) and writes swn, swp and swnodes, which the deck sources before its saves; dev_volts.tcl reads
  $SIGNOFF_NETLIST: every finger's current and every node of the extracted cell are held to the rows.

### S5. sw_in_track found no cdac_core in signoff/sw_in.toml
- **Failed:** the first `signoff run signoff/sw_in.toml`: "unknown subckt ... cdac_core" at every corner.
- **Cause:** only sw_in and vin_cap are cells there, and the deck took the core from breve.toml's cells.
- **Fix:** the deck includes spice/cdac_core.spice, which signoff/breve.toml's drawn core replaces; SIGNOFF PASS.

### S6. xmpc conducted with 1.329 V across it at ff, 1.26 V, -20 C (R16, R36)
- **Failed:** `signoff sim signoff/breve.toml sw_in_track --corner typ_1v20_27,slow_1v14_m20,fast_1v26_110 --samples 0
  -j 2` on 9f293f1 (sw_in extracted, after R36's schematic): swin_vds_on_cold 1.3293 V (limit 1.32), a finger of xmpc
  (cbp to g, gate z) at 54.79 ns. The schematic sw_in at the same corner: xmpc 1.3097 V, the row 1.3100 V (xhcp)
  (`signoff sim` of a configuration with sw_in's layout key left out, the same commit).
- **Cause:** at track start hg falls and lets g go before z has opened xmpc; hg's fall through xmgd and gx, and z's
  through xmpc's gate, take g under VSS (-0.059 V on the schematic, -0.073 V drawn) while cbp is still at 1.257 V.
  The drawn z falls later against hg (z 0.79 V when hg is at 0.08 V; the schematic's z 0.63 V at hg 0.13 V): its 13
  fF of wiring is a larger share of its load than hg's 24 fF is of hg's. Keeping g's tracks clear of z's (3d047f6: g-z
  1.41 -> under 0.4 fF, g 24.0 fF) gave 1.3312 V, z's two devices side by side 1.3286 V: the margin was the schematic's.
- **Fix:** xmzk 1 -> 2 um (schematic and layout, bb10285), so z falls as hg lets g go: swin_vds_on_cold 1.2997 V
  (xhcp at track end, no longer xmpc), swin_vds_on 1.287 V at fast; the other rows in README.
