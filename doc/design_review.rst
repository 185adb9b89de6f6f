Design review table of breve-telemetry
======================================

Every finding of the project's design reviews: the plan's review (R1-R10), the second review of the plan (its
case 1), the review of the built circuit (R11-R15), the review of the finished converter (R16-R21) and the review
of the plan after the first release (R25, R26; R22-R24 and R27-R30 concern the input multiplexer, which is planned
again before it is built) and the fourth review of the converter with the drawn comparator (R36, R37 and the lesser
findings after them; R31-R35 plan the four-channel variant, not built yet). Each line gives the failing case, its severity, the fix
or the reason for none, and the test or run that would fail if the fault came back. Rows are signoff rows of
``signoff/breve.toml``, ``signoff/cdac_core.toml``, ``signoff/comp.toml`` or ``signoff/mismatch.toml`` (CI's ``make check``); their figures, and whether each comes
from the schematic or the extracted layout, stand in README.md (*Results*), from the run named there.
Severity: **high**, a wrong code or a missed limit of the specification; **medium**, a budget or margin that a
limit rests on; **low**, a case that no limit sees yet.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 30 35

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - R1
     - bottom-plate drivers invert the code: mid-scale reads 1023
     - high
     - cdac_drv gives BP_i = VREF exactly when D_i = 1 (split NAND/NOR gates, no inverter on D)
     - staircase level 513 (mid-scale, MSB set); rows staircase_typ, staircase
   * - R2
     - the top switch starves after a full-scale upward step: the first code after the step is off
     - high
     - VCM at 0.4 VREF; top and twin switches 72 um for the large-signal transfer; top switch closes before the TGs
     - staircase: the step 6 -> 1019 is full scale and upward, and the first conversion after every step is scored,
       at 96 and 120 MHz (rows staircase, staircase_10msps)
   * - R3
     - the VCM kick at the sampling instant is too large to call common
     - medium
     - 90 pF decap, 60 uA tail; REFH's capacitance and impedance to AC ground equal TOP's (identical switch, the same
       units, a 20 ohm hold return; design failures C7, C8)
     - vcm_kick_error, vcm_kick_slope; comp_decision at VCM and VCM +/- 30 mV; swin_sample_offset
   * - R4
     - TG resistance varies with the input level and distorts a Nyquist input
     - medium
     - bootstrapped NMOS gates (plain TGs could not meet the budget at slow cold)
     - swin_tau_mid, swin_tau_spread; the block run sw_in_aperture gives the model its sampling error by level and
       slope; model_agreement_nyquist
   * - R5
     - LSB decided and word registered on the same edge: every even code reads one high
     - high
     - DOUT <= {D[9:1], CMP} at the edge after cycle 11; levels at code centres
     - staircase_typ (every code exact); logic_release_failures (each word against the code converted); logic_bench (the
       self-checking bench around the model)
   * - R6
     - model agreement compared unlike runs
     - medium
     - nominal block parameters for model_agree; mismatch and noise only for the SNDR rows
     - model_agreement
   * - R7
     - wake from a discharged VCM misses 1 us
     - high
     - boost tail (>= 250 uA) for the first 40 cycles after release
     - wake at every corner from VCM = 0 V; vcm_wake_settle
   * - R8
     - an asynchronous PD or RST_N release breaks the ring; PD entry fakes an EOC
     - high
     - asynchronous assertion, two-flop release; self-correcting ring; EOC and DOUT only for a finished conversion
     - logic_release_failures (16 release phases, PD in every cycle, ring upsets), logic_reset; the flow's recovery and
       removal timing (logic_setup_slack, logic_hold_slack)
   * - R9
     - d_cosim gives the slow corner zero logic delay
     - medium
     - 0.751 ns clock-to-output on every bridge at every corner (kit slow Liberty x 1.05)
     - staircase and dac_settling with that delay; logic_setup_slack
   * - R10
     - sign-off time over 30 minutes
     - low
     - whole-converter decks kept short; offset by a binary search in one run; faults aimed at short benches
     - .ci/run prints CI's wall time
   * - case 1
     - the plan's six staircase levels hide 16 of the 45 swapped DAC bit pairs
     - high
     - levels 6, 1019, 513, 423, 682, 194: every stuck bit and swapped pair reads wrong on some level
     - tests/levels.test; row levels_cover (0 missed)
   * - R11
     - the first word after power-down release is wrong at typical and hot (920 at fast, input code 1000), and EOC
       flags it; the wake post skipped it
     - high
     - the logic flags no word (EOC, DOUT) for a conversion that sampled while the VCM boost ran, after PD or RST_N
       release (design failures C17); the wake post scores every flagged word, the staircase its warm-up word too
     - wake at every corner (first flagged word within 2 LSB); wake_bad_words (input code 1023) and
       wake_bad_words_code0 (code 0), 0 at every corner; logic_release_failures checks the hold at every release phase
   * - R12
     - the comparator's noise referred to the input through alpha (1/0.69) leaves the SNDR row about 1.4 dB of margin
       and the stretch row out of reach; the noise row saw the comparator node at typical only
     - high
     - the comparator's input pair 16 -> 56 um (more gm at the same current in moderate inversion) and its
       integration capacitors 4.5 -> 6 um square (design failures, comparator 7); it costs comparator power, within
       the active-power row
     - comp_noise: the .noise estimate referred to the ADC input through the alpha that the same run measures on the
       array, at every corner; the model's SNDR rows (sndr, sndr_stretch)
   * - R13
     - the crossings of the ranges were never run (ff at 1.14 V and 110 C, ss at 110 C, passives against transistors)
     - medium
     - none needed: every row is met at the four crossings (doc/crossings.md); the nearest to its limit is the
       input switches' tau at mid-rail, 92.8 ps at ss, 1.14 V, 110 C (budget 100 ps)
     - ``make crossings`` (bench/crossings.toml), its table doc/crossings.md; a crossing that misses a row gets a row of
       signoff/breve.toml or a line of signoff/pending
   * - R14
     - device voltages in the bootstrapped switch at the process limit (1.65 V), unguarded
     - medium
     - cbn gets its own hold command, released once the g line is up and raised ahead of the g pull-down at track end
       (design failures, sw_in 6): mzk's VGS 1.69 V and the cascode's VDS 1.71 V are gone
     - swin_dev_volts: the largest VGS, VGD or VDS of any sw_in device over full-scale steps and PD, at every corner
       (bench sw_in_track with meas/dev_volts.tcl, which reads the devices from spice/sw_in.spice)
   * - R15
     - the VCM buffer's boosted mode and its hand-off are not shown
     - low
     - none needed: the boosted loop has the same single dominant pole
     - vcm_stability_boost (vcm_loop with BOOST = 1, at every corner); vcm_wake prints handoff_step_mv
   * - R16
     - the bootstrap's g-line cascode conducts with 1.6 V from drain to source at every track end (hot-carrier
       stress of a thin-oxide device)
     - medium
     - the g pull-down staged: hg = NOR2(t, cbn), so Cb first carries g down by VIN and the pull-down starts once cbn
       is low; the sense device's node s held at VDD by a PMOS once g is up (design failures, sw_in 7-10)
     - swin_vds_on: the largest VDS of any sw_in device while its drain current exceeds 1 uA, at most 1.32 V at every
       corner (sw_in_track with meas/dev_volts.tcl), beside swin_dev_volts (1.65 V for any terminal pair)
   * - R17
     - offset and gain error neither stated nor judged; a systematic offset passes every comparator row
     - medium
     - the model bench prints the offset and gain error of its SNDR record at every corner and mismatch sample; the
       datasheet gives their mean and spread
     - comp_offset_nominal: the comparator's offset without mismatch, on the drawn comparator, referred to VIN through
       alpha, within 0.5 LSB at every corner (model_agree's nominal run)
   * - R18
     - the mismatch of a drawn block is drawn once a finger, so its extracted mismatch rows flatter it
     - medium
     - both conventions run and both must hold: the extracted rows in signoff/breve.toml (comp_offset_sigma,
       swin_sample_offset_mismatch) and their one-draw-a-device twins on the schematics, 30 samples each, in
       signoff/mismatch.toml; dac_dnl_sigma's units are one instance each in both netlists
     - comp_offset_sigma_schematic, swin_sample_offset_mismatch_schematic (signoff/mismatch.toml); each row's about
       names its convention
   * - R19
     - the model is blind to what a near-Nyquist input stresses: one constant sampling error, no memory, tau from
       0.1 to 1.1 V only, and a transistor cross-check at code centres alone
     - medium
     - the model samples VIN at the CLK edge plus t_samp (bench/sw_in_aperture.sp: CLK to the top switch opening)
       less tau(VIN) times the slope, tau at 2 ... 98 % of VREF at every corner, and a sampling error by the step
       from the last sample, up or down (sw_in_track's two full-scale steps)
     - model_agreement_nyquist: bench model_agree_nyq (bench/nyquist.sp) converts 8 samples of a full-scale 3.75 MHz
       sine whose phase steps 168.75 degrees a conversion (R37: mid-scale at the largest slope to 0.98 of the
       amplitude), compared code by code, at most 1 LSB at every corner; tests/model.test model-2.*
   * - R20
     - long model records near Nyquist leak: the model bench's clock drifts from its stimulus (T/2 rounded to 1 fs)
     - medium
     - tb_model counts the clock's rising edges and sets VIN for edge k at (k + 1/2) T
     - tests/model.test (make test): ideal parameters, 16384 points at bin 8191, within 0.1 dB of the ideal
       quantiser's SNDR on the same instants, and every word the quantiser's; a missing model binary fails it
   * - R21
     - the specification's own rule scripts (LU.b, wide-metal spacing) are neither built nor listed
     - low
     - none built: they would copy checks that signoff makes; its DRC runs LU.b and M1.e, M1.f to M5.e, M5.f, TM1.b,
       TM2.b and TM2.bR of the kit's deck on every drawn block
     - the README's sign-off section and signoff/pending (own_rule_scripts)
   * - R25
     - two drawn blocks would lose the subcircuits that their rows simulate (signoff takes a drawn cell as one flat
       subcircuit)
     - high
     - leaf cells at the grain the benches need: comp_pre and comp_latch (both drawn now), and vcm_buf_core with FB
       as a pin, the unity-feedback tie made in breve_core and the benches
     - every row of signoff/breve.toml runs with the comparator drawn: comp_noise biases comp_pre alone, vcm_loop
       breaks the loop at vcm_buf_core's FB
   * - R26
     - the CPU and area budgets cannot hold as planned
     - medium
     - the sign-off time cut first (design failures T1, T2: a largest time step where no figure moves); each new
       configuration and row states its CPU cost in its comment; the area budget is 0.14 mm2 single-channel
     - the wall and CPU time that .ci/run prints; the assembled macro's area (not built yet: breve_macro in signoff/pending)
   * - R36
     - swin_vds_on misses inside the specified range: 1.3425 V at ff, 1.26 V, -20 C (xs3n1; xhgq 1.340 V at 0.44 mA
       as hg falls to -0.163 V when cbn falls), a crossing that no CI corner reached
     - medium
     - every kick past a rail stopped at its node (design failures, sw_in 12): hg's stack with cbn on the VDD side
       and a 5 um hold (hg no lower than -0.046 V); the kicking inputs at the foot of the s3 and tgb stacks; the y
       pull-up pair swapped, so ym no longer floats to 1.42 V; xhcp, xxn1, xyn2 resized; on the drawn switches xmzk
       2 um (design failures S6)
     - swin_vds_on and swin_dev_volts at every corner, and swin_vds_on_cold and swin_dev_volts_cold at the fast corner
       at -20 C, on the extracted switches (meas/dev_volts.tcl reads every finger of the netlist that runs); the
       planted fault g_pulldown_on_h (the pull-down gated by h, drawn and schematic alike) reads 1.43-1.54 V there
   * - R37
     - model_agreement_nyquist compared two levels of the sine only (0.056 and 0.944 VREF at a third of the peak slope)
     - medium
     - its own deck, bench/nyquist.sp: eight conversions of a 3.75 MHz sine at 15/32 of the sampling rate, the phase
       stepping 168.75 degrees, from mid-scale at the largest slope to 0.98 of the amplitude, both signs; the bench
       model_agree_nyq, beside model_agree, prints each conversion's level, slope and both codes
     - model_agreement_nyquist (model_agree_nyq.nyq_diff_max_lsb, at most 1 LSB at every corner)
   * - lesser 1 (R36-R37 review)
     - the planted fault tg_before_top_switch no longer plants a harmful slip: 97.85 ps against 100 at fast
     - low
     - kept, and remade in sw_in's schematic and layout script alike (the fault redraws the layout); on the drawn
       switches it reads 99.27 ps at fast, caught by 0.73 ps only. A fault with margin stands beside it:
       g_pulldown_on_h, caught by swin_vds_on at every corner by 0.11 V or more
     - the faults tg_before_top_switch and g_pulldown_on_h of signoff/breve.toml
   * - lesser 2 (R36-R37 review)
     - rshunt = 1 Tohm in every configuration hid floating nodes: comp_pre's tail TS floats in reset
     - medium
     - TS held at VSS in reset by a device in comp_pre, schematic and layout (design failures B5), and sw_in's ym and
       hgm at VDD in track (xyk, xhgh). rshunt stays: without it the operating point at slow still failed with 1 Tohm
       on every node of the design in the deck, so what it stands in for is inside the kit's PSP103 build, whose
       junctions have no gmin (design failures B7, B8); open in signoff/pending (rshunt), with the nodes still held
       by leakage alone in some state (floating_nodes)
     - comp_decision and every row that biases comp_pre in reset, with TS held; signoff/pending (rshunt,
       floating_nodes)
   * - lesser 3 (R36-R37 review)
     - README marked the sw_in rows extracted while their rows said schematic; it gave comp_offset_sigma with the
       per-finger figure; it called every part built while pending listed one; it called the SNDR figure a mean
       where the datasheet called it the minimum
     - low
     - sw_in is drawn and its rows say extracted; README gives each row's figure as its about states it,
       comp_offset_sigma with the worse of its two conventions, the SNDR row's judged figure (the worst sample)
       beside the means, and its status from signoff/pending
     - README (*Results*) against signoff/breve.toml's abouts and signoff/pending
   * - lesser 4 (R36-R37 review)
     - the top switch against its twin at ff, 1.26 V, -20 C: sampled-offset sigma 0.182 LSB, worst sample -0.397
       (12 schematic samples) against 0.129 at typical
     - low
     - none needed: within 0.25 LSB. Rerun on e304b0f: 0.181 LSB sigma, samples -0.394 to +0.540, 30 samples on the
       schematics, one draw a device; 0.040 LSB on the drawn switches and core, 12 samples (`signoff sim
       signoff/breve.toml sw_in_track --corner fast_1v26_110 --at temp=-20 --samples N`, with --schematic for the
       first)
     - swin_sample_offset_mismatch (breve.toml) and its schematic twin (mismatch.toml) at typical; the crossings

Mismatch runs where matching matters (fixed seeds, the typical corner): comp_offset_sigma (30 samples),
dac_dnl_sigma (the CDAC's DNL at the MSB carry with every unit's mismatch, 30 samples), and
swin_sample_offset_mismatch (the top switch against its twin, 12 samples), on the drawn blocks extracted; and
their one-draw-a-device twins on the schematics, 30 samples each (signoff/mismatch.toml, R18). The drawn core's own rows:
dac_settling on the extracted array (signoff/cdac_core.toml), dac_dnl_nominal (the array's wiring), and the planted
layout fault, caught by LVS.
