# breve-telemetry

breve-telemetry is a 10-bit, 8 MS/s successive-approximation ADC hard macro on IHP SG13G2 (1.2 V sg13_lv
devices, cap_cmim capacitors) for the on-die power telemetry of an AI accelerator: it digitises droop and
thermal-sense voltages, parks between bursts, and gives a valid code within 1 us of power-down release.
Bottom-plate sampling on a binary cap_cmim DAC, with the top plate held at VCM (0.4 VREF) and its switch opened
first; an identical switch and a matched hold capacitor on the comparator's reference input (REFH), so the kicks
on VCM are common to both inputs; a two-stage dynamic comparator; a five-transistor OTA VCM buffer; SAR logic in
synthesisable SystemVerilog, run inside the transistor simulations through ngspice's d_cosim with Icarus.
One conversion takes 12 cycles of a 96 MHz clock (120 MHz for 10 MS/s).

Status: every row of the specification is built and met, and so are the project's own rows. The five analog
blocks are transistors, in seven leaf cells (the comparator is two, comp_pre and comp_latch; the input reservoir
is vin_cap). Three blocks are drawn from the kit's PCells, DRC-clean and LVS-matched: the CDAC core (the unit arrays
on TOP and REFH and the two top-plate switches, layout/cdac_core.py), the comparator (layout/comp.py) and the input
switches with their reservoir vin_cap (layout/sw_in.py); every bench that uses them simulates their extracted
netlists. The drivers and the VCM buffer are still schematics, and the macro is not assembled yet. The real-number
model (model/) gives the SNDR from block runs at each corner; the SAR logic has a self-checking bench around the
model and goes through the kit's OpenROAD flow (flow/). Six planted faults are caught. Open in `signoff/pending`:
besides the blocks still to draw, every configuration still sets a 1 Tohm shunt on every node (rshunt), in place of
the junction gmin that the kit's PSP103 build lacks (design-failures B8); four nodes still held by leakage alone in
some state (floating_nodes); and the sign-off's time, over its 30-minute aim (signoff_time). In CI's run on 5f63e6f
every configuration read SIGNOFF PASS (see *Results*).

## Block diagram

```
         +---------------- sw_in ----------------+      +--------------- cdac_core ----------------+
VIN ---->| 11 TGs, NMOS gates bootstrapped        |BP0..|  1024 unit cap_cmim (512..1 + dummy) -> TOP +--> INP
  (7.5 pF| phase generator: PHI_TOP falls first,  |BP10 |  + 0.97 pF attenuation cap on TOP           |       comp --> CMP
  reserv.)| then the TGs, then EN_DRV             |--+--|  top switch  TOP-VCM (72 um NMOS)           |  +--> INN  (double tail,
         +---------------------------------------+  |  |  twin switch REFH-VCM (identical)           |  |          SR latch)
            ^ TRK, PD      PHI_TOP, EN_DRV |        |  |  hold: 1024 units -> 20 ohm -> VSS, + 0.97 pF-+--+ REFH
            |                              v        |  +---------------------------------------------+
            |                 +---- cdac_drv ----+  |                 ^ VCM
            |                 | 10 split NAND/NOR |--+                 |
            |                 | drivers, VREF/VSS |            +------ vcm_buf ------+
            |                 +------------------+            | 0.4 VREF divider,   |<-- IBIAS, PD, BOOST
            |                          ^ D[9:0]                | 5T OTA, cap_cmim    |
   +--------+--- sar_ctrl.sv (d_cosim) +---- CMP              | decap, wake boost   |
   | 12-cycle one-hot ring, code register, synchronised PD/RST_N release, BOOST for 40 cycles      +----> DOUT[9:0], EOC
   +-----------------------------------------------------------------------------------------------+
```

Every logic signal enters and leaves the analog blocks through a kit sg13g2 buffer at transistor level
(spice/breve_core.spice), with the logic's conservative clock-to-output of 0.751 ns at every corner.

## Results

The figures are from CI's `.ci/run` (`make check`) on a clean clone of commit 5f63e6f, 2026-12-25, on 8 cores
(2639 s of wall time, 14 134 CPU-s; every configuration SIGNOFF PASS). Transistor simulations in ngspice 45 with the kit's models; **model** means the real-number model (model/)
with the block parameters of that corner and sample, made by the same run. **Extracted** means the run simulates the
drawn blocks' extracted netlists (capacitance only; `signoff extract`): the CDAC core, the comparator and the input
switches with vin_cap, the drivers and the VCM buffer as schematics; **schematic** means no drawn block is in the
run. signoff's own table says "met on the schematic" for every row of signoff/breve.toml (kind models) whatever it
simulated; each row's about there says which netlist ran. Corners: typ_1v20_27, slow_1v14_m20 (1.14 V, -20 C),
fast_1v26_110 (1.26 V, 110 C); the worst corner's figure is given where a row runs at all three.

| row (specification) | limit | figure | corners | netlist |
|---|---|---|---|---|
| staircase_typ: largest code error, six levels, typical | <= 0.5 LSB | 0 LSB (every code exact, the warm-up word too) | typ | extracted |
| staircase: largest code error, every corner | <= 1 LSB | 0 LSB at all three (first conversion after each step too) | typ, slow, fast | extracted |
| staircase_10msps (stretch): 120 MHz clock | <= 1 LSB | 0 LSB | typ | extracted |
| active_power at 8 MS/s | <= 0.4 mW | 0.239 mW (0.210 slow, 0.273 fast; 0.277 at 120 MHz) | typ | extracted |
| comp_decision at 1 mV on the array's load, VCM and VCM +/- 30 mV | <= 2.5 ns | 1.892 ns slow (1.472 typ, 1.309 fast) | all three | extracted |
| comp_offset_sigma, 30 fixed-seed mismatch samples | <= 5 mV | 1.160 mV with one draw a device (signoff/mismatch.toml, schematic), the worse of its two conventions; 1.007 mV on the drawn comparator, whose extraction draws dW and dL once a finger (R18) | typ | schematic; extracted |
| dac_settling, MSB cycle | <= 4 ns | 0.838 ns (0.802 ns in signoff/cdac_core.toml) | slow | extracted |
| wake: PD release to the first flagged word within 2 LSB | <= 1000 ns | 638.9 ns at all three (input at code 1023, and at code 0) | all three | extracted |
| pd_current, clock stopped | <= 5 uA | 1.59 uA | fast | extracted |
| vcm_stability: VCM buffer phase margin | >= 60 deg | 91.0 deg (all three) | all three | schematic |
| sndr: SNDR, 3.992 MHz at -0.5 dBFS, 1024 points, 3 mismatch samples a corner | >= 56 dB | 59.22 dB, the row's figure: the worst of its nine runs (fast); means 59.49 fast, 59.95 typ, 59.88 slow | all three | model (extracted blocks) |
| sndr_stretch (stretch) | >= 59 dB | 59.22 dB: met | all three | model |
| model_agreement: model against the transistor staircase, six levels | <= 1 LSB | 0 LSB at all three | all three | model and extracted |
| logic_bench, logic_bench_conversions: self-checked words | 0 failures, >= 1024 | 0 failures in 1100 conversions (PD and RST_N mid-conversion among them) | - | RTL and model |
| logic_setup_slack, logic_hold_slack: routed, slow and fast, 5% derate | >= 0 ns | +0.080 ns (slow), +0.112 ns (fast) | - | routed logic |
| logic_route_violations: route DRC and antenna | 0 | 0 | - | routed logic |
| logic_reset: unknown outputs after reset (Icarus) | 0 | 0 | - | RTL |
| swin_track_err (signoff/sw_in.toml): tracking error after a full-scale step | +/- 0.25 LSB | +0.082 LSB fast (-0.005 typ, -0.006 slow), on the extracted switches with the schematic core | all three | extracted |

The drawn core (signoff/cdac_core.toml): DRC 0 errors, LVS matched, area 47 433 um2 (320.8 x 147.9 um), 2 x 1024
active units and 264 dummies; dac_settling 0.872 ns at slow on its extracted netlist; the planted layout fault
caught by LVS. doc/cdac_core_layout.png shows it.

The drawn comparator (signoff/comp.toml, layout/comp.py): two leaf cells that abut at DP, DN and ACTN,
mirror-symmetric about one axis. comp_pre (48.61 x 31.36 um, 1 524.4 um2, commit 17ebf16): the input pair in two rows of 14 finger
pairs with a dummy finger at each row end, the lower row the upper mirrored with the devices exchanged (common
centroid), in one n-well with its ties; CD1 above and CD2 below, mirrored; on the axis beyond the n-well, the switch and
10 um keeper that hold the tail node at VSS in reset (design-failures B5). comp_latch (24.48 x 29.68 um, 726.6
um2): the latch pairs cross-coupled across the axis, SA and SB loaded alike. DRC 0 errors and LVS matched for both;
comp_decision on the extracted comparator 1.892 ns slow, 1.471 typ, 1.309 fast (limit 2.5 ns; `signoff sim
signoff/comp.toml comp_decision`, commit 17ebf16); the planted schematic slip comp_cd1_tenth caught by LVS. It had no estimated wire loads of its own in breve_core to remove (the
clock line's stays until the macro is assembled). Extracted wiring (`make pex`):

| nets | wiring capacitance | apart |
|---|---|---|
| DP, DN in comp_pre (commit 17ebf16) | 26.509 fF, 26.516 fF | -0.03 % |
| DP, DN pins of comp_latch | 1.571 fF, 1.568 fF | +0.18 % |
| OA, OB | 6.278 fF, 6.252 fF | +0.43 % |
| SA, SB | 2.973 fF, 2.967 fF | +0.20 % |

On the bench's old load (sources through 330 ohm), the drawn comparator decided in 1.897 ns at slow against its
schematic's 1.610 (the latch's wiring; design-failures L8); it draws 89 uW at typ (84 on the schematic).

The drawn input switches (signoff/sw_in.toml, layout/sw_in.py; doc/sw_in_layout.png): sw_in as one leaf, 81.34 x
80.52 um (6 549.5 um2, with the keepers xyk and xhgh of commit 0a5c08f): one NMOS row under one PMOS row, the phase generator, then the bootstrap, then the eleven
switches with the MSB at the right edge, where BP0..BP10 leave on Metal2 at cdac_core's trunk pitch and height; Cb
(28 x 28 um) above the bootstrap, over the n-well of xmpc and xmpt on cbp. Its 7.5 pF input reservoir is the leaf
vin_cap (103.0 x 51.2 um, 5 273.6 um2, two 50 x 50 um cap_cmim), instanced at VIN in breve_core and in each bench
that instances sw_in. DRC 0 and LVS matched for both; `signoff run signoff/sw_in.toml` reads SIGNOFF PASS
(swin_track_err on the extracted switches with the schematic core). Extracted wiring (`make pex`, 0a5c08f's layout): g 25.0 fF,
cbp 14.2 fF, h 32.1 fF, VIN 50.4 fF (g 27.6 fF before the keepers, on e304b0f). In signoff/breve.toml every bench now simulates the extracted sw_in and vin_cap.
CI's figures on the drawn switches are in the tables above; before the keepers, sw_in_track on them (`signoff sim signoff/breve.toml sw_in_track --corner typ_1v20_27,slow_1v14_m20,fast_1v26_110
--samples 0 -j 2`, commit bb10285, extracted sw_in and core; the fast corner also at -20 C for R36's rows), beside
the schematic sw_in on the same core (the same command on a scratch configuration, not kept, of sw_in.limits.toml's
corners with sw_in and vin_cap as schematics and cdac_core drawn; commit d596a56):

| row | limit | typ | slow | fast | fast, -20 C | schematic: typ / slow / fast |
|---|---|---|---|---|---|---|
| g - VIN at mid-rail (g_boost_mid_v) | - | 0.997 V | 0.969 V | 1.013 V | 1.022 V | 1.024 / 0.996 / 1.038 V |
| swin_tau_mid | <= 100 ps | 69.6 | 89.5 | 62.1 | 53.3 | 65.0 / 82.2 / 59.6 |
| swin_tau_spread (row at slow) | <= 30 ps | 13.9 | 24.1 | 7.3 | 9.2 | 11.2 / 19.7 / 7.7 |
| swin_track_err | +/- 0.25 LSB | -0.005 | -0.012 | +0.090 | -0.004 | -0.007 / -0.013 / +0.068 |
| swin_sample_offset | +/- 0.25 LSB | +0.015 | +0.002 | +0.122 | +0.031 | +0.006 / -0.007 / +0.083 |
| swin_phase_gaps | >= 100 ps | 221.6 | 307.3 | 165.7 | 157.7 | 184.8 / 251.0 / 141.5 |
| swin_drv_gap | >= 100 ps | 188.4 | 259.5 | 145.5 | 135.5 | 154.5 / 207.9 / 122.0 |
| swin_dev_volts (and _cold) | <= 1.65 V | 1.516 | 1.477 | 1.527 | 1.560 | 1.538 / 1.491 / 1.552 |
| swin_vds_on (and _cold) | <= 1.32 V | 1.233 | 1.195 | 1.287 | 1.300 | 1.252 / 1.262 / 1.300 |

The drawn g line leaves about 25 mV less boost than the schematic's, so tau is 7-9 % longer; at the crossings (`signoff
sim bench/crossings.toml sw_in_track --corner ff_1v14_110,ss_1v14_110,ss_bcs_1v14_m20,ff_wcs_1v26_110 --samples 0 -j
2`, bb10285, extracted) swin_tau_mid reads 97.8 ps at ss, 1.14 V, 110 C and swin_tau_spread 28.6 ps at ss_bcs, every
sw_in row met. The first drawn cut missed swin_vds_on_cold (xmpc 1.329 V): xmzk went from 1 to 2 um (design-failures
S6). The device-voltage rows read every extracted finger: the deck takes its device list from the netlist that runs
(meas/sw_devices.tcl).

The project's own rows (the plan's block budgets and the design review's runs; they ease nothing), from the same
run:

| own row | budget | figure | netlist |
|---|---|---|---|
| swin_tau_mid: input switch tau at mid-rail | <= 100 ps | 88.3 ps slow (68.1 typ, 61.4 fast) | extracted |
| swin_tau_spread: tau spread over 2..98 % of VREF, slow cold | <= 30 ps | 22.7 ps | extracted |
| swin_track_err: tracking error after a full-scale step | +/- 0.25 LSB | +0.084 LSB fast (-0.005 typ, -0.012 slow) | extracted |
| swin_sample_offset: TOP's sampled charge against REFH's | +/- 0.25 LSB | +0.118 LSB fast (+0.016 typ, +0.002 slow) | extracted |
| swin_sample_offset_mismatch: its sigma, 12 mismatch samples | <= 0.25 LSB | 0.016 LSB (the switch fingers drawn once each) | extracted |
| swin_sample_offset_mismatch_schematic: the same, 30 samples, one draw a device (R18) | <= 0.25 LSB | 0.120 LSB | schematic |
| comp_offset_sigma_schematic: 30 samples, one draw a device (R18) | <= 5 mV | 1.160 mV | schematic |
| swin_phase_gaps, swin_drv_gap: PHI_TOP -> TGs -> EN_DRV | >= 100 ps each | 165.8 ps and 137.8 ps, fast (221.9 / 178.7 typ, 308.0 / 246.4 slow) | extracted |
| swin_dev_volts: largest VGS, VGD or VDS in sw_in (R14) | <= 1.65 V | 1.530 V fast (1.518 typ, 1.478 slow) | extracted |
| swin_vds_on: largest VDS of a conducting sw_in device (R16) | <= 1.32 V | 1.296 V fast (1.236 typ, 1.194 slow) | extracted |
| swin_vds_on_cold, swin_dev_volts_cold: the same at ff, 1.26 V, -20 C (R36) | <= 1.32 V, <= 1.65 V | 1.294 V, 1.563 V | extracted |
| dac_dnl_sigma: DNL sigma at the MSB carry, 30 mismatch samples | <= 0.33 LSB | 0.205 LSB | extracted |
| dac_dnl_nominal: largest DNL at a carry from the array's wiring | <= 0.5 LSB | 0.054 LSB fast (0.050 typ, 0.047 slow) | extracted |
| vcm_wake_settle: VCM within 10 mV after PD release | <= 450 ns | 358 ns slow (271 typ, 207 fast) | schematic |
| vcm_kick_error, vcm_kick_slope at the sampling instants | +/- 30 mV, +/- 0.5 mV/ns | -26.1 mV fast (+21.5 typ, +21.8 slow); slope -0.13 mV/ns worst | extracted |
| vcm_stability_boost: phase margin while boosted (R15) | >= 60 deg | 91.4 deg slow (91.5 typ, 91.7 fast) | schematic |
| comp_noise: .noise estimate referred to the ADC input through alpha (R12) | <= 300 uV | 250 uV fast (198 typ, 163 slow) | extracted, estimate |
| comp_offset_nominal: the comparator's offset without mismatch, at VIN (R17) | +/- 0.5 LSB | -0.040 LSB fast (-0.019 typ, -0.012 slow) | extracted |
| model_agreement_nyquist: model against 8 transistor conversions of a 3.75 MHz sine whose phase steps 168.75 degrees (R19, R37) | <= 1 LSB | 1 LSB at all three | model and extracted |
| wake_bad_words, wake_bad_words_code0: flagged words > 2 LSB off (R11) | 0 | 0 at every corner, codes 1023 and 0 | extracted |
| logic_release_failures: PD/RST_N released at 16 clock phases | 0 | 0 | RTL |
| levels_cover: stuck DAC bits and swapped bit pairs the six levels would miss | 0 | 0 | - |

The six planted faults (tests/faults/, each a patch that signoff applies to a copy) are caught in the run above (the figures beside each from the signoff runs named):
- g_pulldown_on_h (the g line's pull-down gated by h, the wait for cbn skipped; in sw_in's schematic and layout
  script alike, the copy's layout redrawn) by swin_vds_on at every corner: the cascode conducts with 1.43-1.54 V
  against 1.32 (`signoff sim signoff/breve.toml sw_in_track` on a patched copy of e304b0f, extracted);
- comp_cd1_drawn_small (CD1 drawn 2 x 2 um in comp_pre's schematic and layout alike, so LVS matches) by the model's
  sndr at every corner: 31.1-31.5 dB at fast, 34.7-35.0 at typ, 38.2-38.6 at slow (three samples each, `signoff sim
  signoff/breve.toml model` on patched copies of 387396e and 7cdbc74);
- tg_before_top_switch (the input switches' command from TRK instead of PHI_TOP, schematic and layout alike) by
  swin_phase_gaps, at fast only and by 0.73 ps (99.27 ps against 100 on the drawn switches, a patched copy of
  d596a56): the staged bootstrap of R16 and the drawn wiring lengthened the normal gap, so the slip is no longer
  harmful; it is kept as it is (design review R36-R37, lesser 1);
- word_before_bit0 (DOUT registered before bit 0 is decided) by the logic bench;
- twin_switch_22_fingers (a layout slip in the drawn core) by LVS in signoff/cdac_core.toml, and comp_cd1_tenth
  (CD1 at a tenth of its area in the schematic alone) by LVS in signoff/comp.toml.

The crossings of the ranges that the three corners leave out (design review R13) are run by `make crossings`,
outside CI; their table, doc/crossings.md, names its own run (commit 49c34d8, before the comparator and the input
switches were drawn): every row met at every crossing then. Since then, on the drawn switches, sw_in_track at the
four crossings of bench/crossings.toml met every row (swin_tau_mid 97.8 ps at ss, 1.14 V, 110 C; swin_tau_spread
28.6 ps at ss with bcs passives; `signoff sim bench/crossings.toml sw_in_track`, commit bb10285), and the rows
swin_vds_on_cold and swin_dev_volts_cold run ff, 1.26 V, -20 C in CI (R36).

Plots: doc/staircase.png (each code read on the six levels, every corner), doc/wake.png (each flagged word's
error after PD release) and doc/spectrum.png (the model's spectrum at typical), drawn by `make plots`
(doc/plots.py) from the posts' and the model's outputs of the run that each names; doc/linearity.png (`make
linearity`); doc/cdac_core_layout.png, doc/comp_layout.png and doc/sw_in_layout.png (layout/plot.py) and flow/sar_ctrl_routed.png (the
routed logic).

Design notes: doc/datasheet.md (the macro as a user sees it), doc/design_review.rst (every design-review finding,
its fix and the run that shows it), doc/design-failures.md (each failure met on the way, its cause and fix).

## Make targets

| target | what it does |
|---|---|
| `make typ` | the whole converter at typical on the six-level staircase, at 96 and 120 MHz: a table a clock rate of each conversion's level, VIN, code and error in LSB (build/typ). Each of these three says first what it runs and what it took here (14 min and 1 635 CPU-s for make typ, on dcb6abf, the machine shared) |
| `make corners CORNER=slow_1v14_m20` | the same at a corner (typ_1v20_27, slow_1v14_m20, fast_1v26_110; build/corners/CORNER) |
| `make wake [CORNER=...]` | power-down release with VCM from 0 V, input at code 1023 and at code 0: a table of each conversion's time after release, EOC, code and error (build/wake/CORNER) |
| `make test` | the tcltest suite of the measurement code (tests/*.test) |
| `make layout` | the drawn blocks from the kit's PCells: build/layout/cdac_core.gds (layout/cdac_core.py), comp_pre.gds and comp_latch.gds (layout/comp.py), sw_in.gds and vin_cap.gds (layout/sw_in.py) |
| `make drc`, `make lvs`, `make pex` | the drawn blocks through signoff: DRC errors, the LVS match, the extracted netlists (build/extracted/) with the wiring of TOP and REFH, DP and DN, OA and OB, g, cbp, h and VIN |
| `make crossings` | each block's short benches at the crossings of the ranges that the three corners leave out; writes doc/crossings.md |
| `make model` | the real-number model at typical: its block runs, then the SNDR of a 1024-point coherent sine |
| `make linearity` | DNL and INL from a 262 144-conversion model ramp, three mismatch samples; writes doc/linearity.md (too long for CI) |
| `make source-impedance` | the source resistance that VIN needs, swept at three corners; writes doc/source_impedance.md (too long for CI) |
| `make logic` | the logic bench around the model, the reset and release tests, and the OpenROAD flow |
| `make logic-bench`, `make logic-flow` | each alone: 1100 self-checked conversions; the routed block's slack, violations and area |
| `make logic-reset`, `make logic-release` | the SAR logic in Icarus: reset test, PD/RST_N release at every clock phase |
| `make plots` | doc/staircase.png, wake.png and spectrum.png from the last `make check` run's outputs |
| `make check` | the test command: build from source, run the tests, `signoff run` on each configuration in signoff/, print signoff/pending |
| `make pending` | print signoff/pending |

`make check` is what CI runs (`.ci/run`, which also installs make, Tcl and rsync where missing, checks for Python
with KLayout's module, Magic and netgen, Verilator, OpenROAD, Yosys and the flow scripts, and prints the wall and
CPU time). Its cost, against the aim of 30 minutes on 8 cores (about 14 400 CPU-s): 2639 s of wall time and 14 134 CPU-s (user 14 042, system 86: `.ci/run`'s times) in the run above, within the CPU but not the wall-time aim; on 4760a14, which changed documents only, 3053 s and 16 483 CPU-s (user 16 382, system 101), over both: the same work took about 16 % more in that run. On c1bab68 it was 1647 s
and 9 865 CPU-s; what was added since, each stated in its configuration's comment: every whole-converter deck with
the extracted sw_in (about 16 % on a wake pair: 657 against 568 CPU-s at typ, `signoff sim signoff/breve.toml wake`
on c15ce46 with and without sw_in's layout key), the near-Nyquist agreement in a bench of its own that runs beside
model_agree (R37; its own block runs and lead-in, about 500 CPU-s more a corner), comp_offset's finer steps above
5 mV (design-failures B6), the run at ff, -20 C (R36), signoff/sw_in.toml, and the planted faults g_pulldown_on_h
(three sw_in_track runs) and comp_cd1_drawn_small (nine model runs, 1 300-1 500 CPU-s). The time over the aim stands in
`signoff/pending` (signoff_time). What a run costs, in CPU-s (signoff sim on this machine, loaded):
- the whole converter: a staircase pair (96 and 120 MHz) about 1 200-1 600 at typ; a wake pair (codes 1023 and 0)
  657 at typ; model_agree 833 at fast (its staircase and the block runs) and model_agree_nyq 552-638 a corner (its
  own deck of thirteen conversions and the block runs), side by side;
- the model: each run of the bench `model` 130-165, nearly all of it its seven block runs, the model itself well
  under a second;
- signoff/mismatch.toml (60 runs on the schematics) about 454; signoff/comp.toml 160; signoff/sw_in.toml 73;
  signoff/cdac_core.toml 39;
- the logic's OpenROAD flow: about 130 s of wall time on two threads.

## Sign-off

The project needs `signoff`, the machine's sign-off command (`signoff help`), besides ngspice 45 with d_cosim,
Icarus Verilog 13, Verilator 5 (the model and the logic bench), OpenROAD and Yosys with OpenROAD-flow-scripts
in `$FLOW_HOME` (the logic's flow), tclsh with tcltest, Python with KLayout's module (`$PYTHON_EXE`) for the layout script, Magic and
netgen (which signoff's LVS and extraction run), and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` runs every bench at
every corner and holds each figure to the specification's locked rows (signoff/breve.limits.toml and, for the drawn
blocks, signoff/cdac_core.limits.toml, signoff/comp.limits.toml and signoff/sw_in.limits.toml; equal copies of the
shared lock, with the locked files of the blocks still to draw). Its last line is the verdict, and only **SIGNOFF PASS** is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending` with its reason. In the run above:
every one of the five configurations read SIGNOFF PASS: signoff/breve.toml (41 of 41 rows met, 4 of 4 faults
caught), signoff/cdac_core.toml, signoff/comp.toml and signoff/sw_in.toml (DRC, LVS, extraction, their rows and
faults), and signoff/mismatch.toml (2 of 2 rows met).

The project writes no copy of a check that signoff makes. The specification's own scripts for the latch-up tie
distance (LU.b) and the wide-metal spacing rules are therefore not built; signoff's DRC runs the kit's KLayout deck,
whose front-end pass runs LU.b and whose back-end pass runs M1.e, M1.f to M5.e, M5.f, TM1.b, TM2.b and TM2.bR, and
each drawn block must read 0 errors there. The item stays in `signoff/pending` (own_rule_scripts) with that reason.

## Layout of the repository

| path | contents |
|---|---|
| spice/ | the seven leaf cells (sw_in and vin_cap (its reservoir), cdac_drv, cdac_core, comp_pre and comp_latch (the comparator), vcm_buf_core), one file each, and breve_core, the level that connects them |
| layout/ | cdac_core.py, comp.py and sw_in.py (the drawn blocks from the kit's PCells) and plot.py (their PNGs) |
| rtl/ | sar_ctrl.sv (the SAR logic) and sar_cosim.sv (its d_cosim wrapper) |
| model/ | breve_model.sv (the real-number analog part around rtl/sar_ctrl.sv), tb_model.sv, bench.tcl (the model's bench: block runs, SNDR, agreement, linearity), long.toml (records too long for CI) |
| flow/ | run.sh, config.mk, sar_ctrl.sdc and hooks: the SAR logic through the kit's OpenROAD flow; sar_ctrl_routed.png |
| bench/ | plain ngspice decks, one a bench |
| meas/ | Tcl measurement code: code error, decision timing, wake, SNDR, linearity, the staircase levels and their cover |
| tests/ | tcltest suites (tests/*.test), logic benches (tests/logic/), test inputs (tests/cases/, with their generator), planted faults (tests/faults/) |
| signoff/ | breve.toml (cells, benches, own rows, faults), cdac_core.toml, comp.toml and sw_in.toml (the drawn blocks), mismatch.toml (the mismatch rows on the schematics, one draw a device), the locked limits files (equal copies of the shared lock), pending |
| bench/crossings.toml, bench/sweeps.toml | the crossings' corners for `make crossings` and the source sweep of `make source-impedance` (not sign-off configurations) |
| doc/ | datasheet, review table (design_review.rst), crossings table, design-failure notes, plots and their generators |
