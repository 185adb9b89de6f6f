# breve-telemetry datasheet

breve-telemetry is a 10-bit, 8 MS/s SAR ADC hard macro for IHP SG13G2 at 1.2 V. It digitises the
accelerator's on-die droop and thermal-sense voltages. It parks between bursts and gives a valid word within
1 us of power-down release.

Every figure below names its source:
- **model**: the real-number model (model/breve_model.sv around the product's rtl/sar_ctrl.sv, in Verilator).
  It takes its parameters from block runs at the same corner and mismatch sample.
- **extracted**: transistor runs with the drawn blocks' extracted netlists (capacitance only): the CDAC core,
  the comparator (comp_pre and comp_latch) and the input switches (sw_in and vin_cap); the drivers and the VCM
  buffer as schematics.
- **schematic**: transistor runs with no drawn block in them.

The runs are named beside their tables. "CI" is `make check` (`.ci/run`) on a clean clone of commit
5f63e6f, 2026-12-25, in which every configuration read SIGNOFF PASS. Every transistor run is ngspice 45 with the
kit's models. An **estimate** says so.

## Ports

| port | dir | meaning |
|---|---|---|
| VIN | in | input, 0 .. VREF; drive it from at most 150 ohm (see *Input drive*) |
| VREF | supply | DAC reference, equal to VDD, on a pin of its own |
| VDD, VSS | supply | analog supply, 1.14 .. 1.26 V |
| DVDD | supply | logic supply (the SAR logic and its interface buffers), equal to VDD |
| IBIAS | in | 5 uA bias current sunk into the macro; blocked in power-down |
| CLK | in | master clock: 96 MHz for 8 MS/s (120 MHz for 10 MS/s), 12 cycles a conversion |
| PD | in | power-down, asynchronous, active high; the clock may stop while PD is high |
| RST_N | in | logic reset, asynchronous, active low; released through a two-flop synchroniser |
| DOUT[9:0] | out | the converted word, straight binary, LSB = VREF/1024 |
| EOC | out | end of conversion: high for the cycle in which DOUT holds a new word |

## Input drive

VIN charges about 11 pF at each track start: the 7.5 pF reservoir (vin_cap) plus the 2.4 pF of bottom plates.
Over the corners this is 10.2 to 12.1 pF.

Drive VIN from at most **150 ohm**; 100 ohm is recommended. At 150 ohm, a full-scale step at the start of
tracking settles to within 0.25 LSB at every corner, worst -0.19 LSB at slow. At 100 ohm the worst is
+0.10 LSB, at fast. The largest source that still passes is 209 ohm at typ, 170 ohm at slow and 175 ohm at fast.

At 110 C more than 1.3 uA leaks out of VIN at VIN = 0. The source-impedance run gives 1.3 uA at 100 ohm without
the bottom-plate drivers, whose off PMOS also leak into the plates while they track.

Run: `make source-impedance` (doc/source_impedance.md), commit d0b84f8; schematic sw_in on the extracted core,
without the bottom-plate drivers.

## Transfer

Code k is read for VIN in [k, k+1) x VREF/1024: straight binary, truncating. An input at a code centre,
(k + 0.5) LSB, reads k.

The six staircase levels are codes 6, 1019, 513, 423, 682 and 194. Each is approached by a step, one of them a
full-scale upward step. Each reads exactly at every corner at 96 MHz, and at typ at 120 MHz (extracted, CI).

## Timing

One conversion is 12 clock cycles, counted by a one-hot ring:

| cycle | TRK | what happens |
|---|---|---|
| 0 | 1 | EOC high, DOUT holds the previous conversion's word; the bottom plates track VIN, the top plate sits at VCM |
| 1 | 1 | tracking: about 2 clock periods in all, 20.8 ns at 96 MHz |
| 2 | 0 | on its rising edge VIN is sampled: the top switch opens, then the input switches (at least 100 ps later), then the drivers (at least 100 ps later). The MSB is tried |
| 3 .. 11 | 0 | bits 8 .. 0 are tried, one a cycle; the comparator decides while CLK is low |
| next 0 | 1 | DOUT <= {D[9:1], CMP}, EOC rises |

- **Latency:** the sampling instant is the rising edge into cycle 2. The word appears on the rising edge 10
  cycles later, plus the logic's clock-to-output. Read DOUT while EOC is high.
- **Inside the macro:** every logic output reaches the analog blocks within 0.751 ns of CLK, at every corner.
  This is the delay that the transistor runs assume, and the routed logic meets it (see *SAR logic*). The
  comparator's decision may reach the logic until 3.7 ns after CLK falls; the model drops a later decision.

## Power-down and wake

PD high parks every analog block at once:
- the comparator's and the VCM buffer's tails go off, and every switch opens;
- the drivers go to high impedance, and the divider and the IBIAS path open;
- VCM is pulled to VSS.

The logic holds cycle 0, and PD entry never raises EOC.

On release, the logic restarts through its synchroniser, and the VCM buffer runs a boosted tail for the first
40 cycles. Conversions start two clock edges after release. The first four conversions sample while the boost
runs, and none of them is flagged: EOC stays low and DOUT keeps its last word, since VCM is still rising from VSS.

The first EOC comes at the 62nd rising edge of CLK after release (the 61st if the release meets an edge). That is
about 0.64 us at 96 MHz, and the word is the fifth conversion's. From then on every flagged word is valid.

A release of RST_N holds the same way, so after power-up no word is flagged before VCM has had its boost,
whatever the order of PD and RST_N.

| wake, VCM from 0 V | typ | slow | fast | source |
|---|---|---|---|---|
| PD release to the first flagged word (input at code 1023; at code 0) | 638.9; 638.9 ns | 638.9; 638.9 ns | 638.9; 638.9 ns | extracted, CI |
| flagged words more than 2 LSB off | 0 | 0 | 0 | extracted, CI |

## Performance

Min, typ and max are over the three corners: typ_1v20_27, slow_1v14_m20 (1.14 V, -20 C) and fast_1v26_110
(1.26 V, 110 C), and over the mismatch samples where a row takes them.

| quantity | condition | min | typ | max | unit | source, run |
|---|---|---|---|---|---|---|
| resolution | | | 10 | | bit | |
| conversion rate | CLK 96 MHz (120 MHz) | | 8 (10) | | MS/s | |
| SNDR | 3.992 MHz, -0.5 dBFS, 1024 points; 3 mismatch samples a corner (typ: the mean at typical; the row judges the minimum) | 59.22 | 59.95 | 60.08 | dB | model, CI |
| SFDR | the same | 75.7 | 78.6 | 80.0 | dB | model, CI |
| ENOB | the same | 9.54 | 9.67 | 9.69 | bit | model, CI |
| offset error, at VIN | the same record; mean (sigma) of 3 mismatch samples: typ, slow, fast | | -1.54 (1.24), -1.43 (1.24), -1.81 (1.28) | | LSB | model, CI |
| gain error | the same record; mean (sigma): typ, slow, fast | | +0.003 (0.003), +0.006 (0.001), -0.009 (0.005) | | % | model, CI |
| DNL | typ, slow ramp, 256 hits a code, 3 mismatch samples | -0.24 | | +0.11 | LSB | model, make linearity (commit dc3cc1a) |
| INL | the same, end-point fit | -0.19 | | +0.15 | LSB | model, make linearity (commit dc3cc1a) |
| missing codes | the same | | 0 | | | model, make linearity (commit dc3cc1a) |
| code error, six levels | 96 MHz, every corner; 120 MHz, typ | | 0 | | LSB | extracted, CI |
| model against the transistors | the six levels, nominal, noise off | | 0 | | LSB | model and extracted, CI |
| active analog power (VDD + VREF + IBIAS) | 8 MS/s | 0.210 | 0.239 | 0.273 | mW | extracted, CI |
| power-down current | fast, clock stopped | | | 1.59 | uA | extracted, CI |
| wake: PD release to the first flagged word | VCM from 0 V | | 638.9 | | ns | extracted, CI |
| comparator decision at 1 mV | on the array's load; worst of VCM and VCM +/- 30 mV | 1.31 | 1.47 | 1.89 | ns | extracted, CI |
| comparator offset sigma, at its input | typ, 30 mismatch samples, one draw a device (the schematic) | | 1.16 | | mV | schematic, CI |
| the same, drawn comparator | typ, 30 mismatch samples, dW and dL drawn once a finger (reads low, R18) | | 1.01 | | mV | extracted, CI |
| comparator offset without mismatch, at VIN | every corner | -0.040 | -0.019 | -0.012 | LSB | extracted, CI (model_agree) |
| comparator noise, at VIN | .noise, through alpha: **estimate** | 163 | 198 | 250 | uV rms | extracted, CI |
| kT/C of the top plate and the hold, at VIN | .noise of the extracted core, through alpha | 78 | 88 | 103 | uV rms | extracted, CI (model bench) |
| MSB-cycle DAC settling to 0.5 LSB | slow | | | 0.84 | ns | extracted, CI |
| DNL sigma at the MSB carry | typ, 30 mismatch samples, one draw a unit capacitor | | 0.205 | | LSB | extracted, CI |
| top switch against its twin, sampled-offset sigma at VIN | typ, 30 samples, one draw a device | | 0.120 | | LSB | schematic, CI |
| input tracking time constant, mid-rail | the array alone | 61.4 | 68.1 | 88.3 | ps | extracted, CI |
| VCM buffer phase margin | normal and boosted | 91.0 | | | deg | schematic, CI |

- **Columns:** for SNDR, SFDR and ENOB, typ is the mean of the typical corner's three samples; min and max
  are over all nine runs. The worst SNDR, 59.24 dB, is at fast, where the comparator is noisiest.
- **Offset and gain error** (design review R17) come from the SNDR record: the mean code against an ideal
  quantiser's 511.5, and the sine's amplitude against its own. The offset is the comparator's, from its mismatch
  run, through alpha; three samples a corner give only a rough spread, and the model draws it on the drawn comparator (read low, R18).
  Untrimmed, plan on +/-4.9 LSB (3 sigma of the schematic's 1.32 mV through alpha 0.69).
- **Attenuation:** the array's 0.97 pF attenuation capacitor keeps the top plate above VSS, so alpha is about
  0.69. The comparator's offset and noise therefore count 1/alpha = 1.45 times at the input.
- **Comparator:** drawn, it draws 91 uW at typ (79 at slow, 108 at fast) at 96 MHz, with CMP toggling every
  cycle. Its input loads TOP, and alike REFH, with 190 fF while evaluating, at typ. These figures are extracted,
  from comp_decision and comp_noise (`signoff sim`, commit 17ebf16).

## The model and its SNDR

model/breve_model.sv models the sampling, the DAC and the comparator in volts at the VIN pin. Each conversion
runs through the product's own rtl/sar_ctrl.sv:

- **sample** (TRK falls, the top switch first, t_samp after the CLK edge): vs = VIN(t_samp) - tau(VIN) x
  dVIN/dt + e(step) + n_ktc, where tau(VIN) is the sampled value's lag (the bottom plates' and the top switch's)
  at 2 .. 98 % of VREF, and e(step) the sampling error after a step from the last sample, up or down (R19)
- **DAC level**: vdac(d) = VREF/1024 x sum of d_k w_k, with the bit weights w_k of the extracted array and
  their mismatch
- **trial** (CLK falls): x = vs - vdac(d) - (the last step) x exp(-t_dac/tau_dac) + vos/alpha + n_comp, and
  CMP = (x > 0)
- **late decision**: a decision later than 3.7 ns after CLK falls keeps the last CMP. The decision time is
  t_dec = t_dec(1 mV) + tau_regen x ln(1 mV / (alpha |x|)).

The bench `model` of signoff/breve.toml makes the block runs itself, at the row's corner and sample, through
signoff's header and netlist. They are the project's own decks:
- comp_offset (vos), comp_regen (t_dec, tau_regen), comp_noise (alpha and n_comp, a .noise estimate);
- dac_weights (w_k, and the kT/C noise on TOP and REFH by .noise);
- dac_settling (tau_dac), sw_in_track (tau at eleven levels from 2 to 98 % of VREF, the sampling errors after
  an up and a down step), sw_in_aperture (t_samp, CLK to the top switch opening).

The bench then converts a coherent 1024-point sine of 511 cycles and scores it with meas/sndr.tcl.
`make model` runs it at typical; a run takes about two minutes, nearly all of it block runs.

| parameter, nominal | typ | slow | fast | source |
|---|---|---|---|---|
| alpha (the comparator evaluating) | 0.691 | 0.692 | 0.690 | extracted, CI (model_agree) |
| comparator noise at VIN, n_comp (**estimate**) | 198 | 163 | 250 | uV rms, extracted, CI |
| kT/C at VIN, n_ktc | 88 | 78 | 103 | uV rms, extracted, CI |
| decision time at 1 mV, t_dec | 1.448 | 1.843 | 1.299 | ns, extracted, CI |
| regeneration, tau_regen | 123 | 169 | 143 | ps, extracted, CI |
| DAC settling, tau_dac | 91 | 121 | 121 | ps, extracted, CI |
| CLK edge to the top switch opening, t_samp | 1079 | 1163 | 1024 | ps, extracted, CI |
| sampling error after a full-scale step, up; down | +0.016; +0.013 | +0.002; +0.002 | +0.007; +0.118 | LSB, extracted, CI |

The model with nominal parameters and noise off reads the transistor staircase's codes on the six levels
exactly at every corner (bench model_agree; row model_agreement). Near Nyquist (bench model_agree_nyq, row
model_agreement_nyquist, at most 1 LSB; design review R19, R37), bench/nyquist.sp converts eight samples of a
full-scale 3.75 MHz sine (15/32 of the rate), whose phase steps 168.75 degrees a conversion, so the eight sweep the
levels and slopes of a quarter period; the model converts the VIN that the transistors' pin had at the same edges.
VIN and its slope where the top switch opens, at typ; codes as transistors / model (CI, model and extracted core and
switches):

| conversion | VIN (VREF) | slope (LSB/ns) | typ | slow | fast |
|---|---|---|---|---|---|
| 1 | 0.9627 | +2.24 | 985 / 985 | 984 / 984 | 985 / 985 |
| 2 | 0.0642 | -4.41 | 66 / 66 | 68 / 68 | 65 / 65 |
| 3 | 0.8921 | +6.37 | 911 / 912 | 909 / 909 | 913 / 913 |
| 4 | 0.1666 | -8.09 | 172 / 172 | 174 / 175 | 170 / 170 |
| 5 | 0.7618 | +9.50 | 777 / 777 | 773 / 774 | 779 / 779 |
| 6 | 0.3198 | -10.54 | 330 / 329 | 333 / 333 | 327 / 327 |
| 7 | 0.5917 | +11.17 | 602 / 603 | 598 / 599 | 605 / 605 |
| 8 | 0.5004 | -11.39 | 515 / 514 | 519 / 518 | 513 / 512 |
| largest difference | | | 1 LSB | 1 LSB | 1 LSB |

Where they differ at typ, the transistors read lower on a rising input and higher on a falling one, as if they
sampled about 20 ps before the model does (bounded by the model's own samples, which the bench prints); at slow
four differ, three of them lower, rising and falling alike, and the last (falling) higher: there the model also
misses a few tenths of an LSB of offset between 0.17 and 0.76 VREF; at fast only the last differs, higher on a
falling input.

DNL and INL come from a 262 144-conversion ramp through the model: doc/linearity.md.

What the model leaves out:
- VCM's own noise and drift: they are common to TOP and REFH;
- the latch's own noise, divided by the preamplifier's gain;
- any memory of the DAC's settling beyond the last step.

## Inside the macro

How each block works. Figures here are the design's hand values, not runs, except where a run is named.

| block | how it works |
|---|---|
| sw_in | Eleven transmission gates, NMOS bootstrapped, PMOS at half the NMOS width. In hold, Cb (1.18 pF) charges to VDD. At track start the boosted line g takes Cb's top; once g is up, Cb's bottom is lifted to VIN, so g = VIN + VDD x Cb/(Cb + C_g), about 0.85 VDD above VIN. At track end PHI_TOP falls first, then the gates (at least 100 ps later), then EN_DRV (at least 100 ps later). At track end Cb's bottom falls to VSS first, so g falls by VIN, and only then does the staged pull-down (its cascode on VDD) take g to VSS: no device conducts with more than 1.32 V across it, down to ff, 1.26 V, -20 C. A 7.5 pF reservoir on VIN (the leaf vin_cap, beside the pin) feeds the array's kick. PD opens every gate and holds EN_DRV low. |
| cdac_core | 1024 cap_cmim units of 1.2 x 1.2 um on TOP (512 .. 1 and a dummy), the same on REFH as the hold capacitor, 0.97 pF attenuation capacitors on both plates (alpha about 0.69), and the top switch and its twin (72 um NMOS) to VCM. The hold array returns to VSS through 20 ohm, the same impedance that TOP sees through the switches and drivers, so the kicks on both comparator inputs match. |
| cdac_drv | Ten split NAND/NOR drivers: BP_i = VREF exactly when D_i = 1 (no inversion of the code), PMOS at 3.2 times the NMOS width, so TOP sees about 19 ohm at every code against REFH's 20 ohm. EN_DRV low leaves the plates to the input switches. |
| comp (comp_pre, comp_latch) | Double-tail dynamic comparator in two leaf cells: comp_pre, a PMOS input pair (56 um x 0.5 um) that integrates onto 55 fF on each side while CLK is low, its outputs DP and DN and its tail node held at VSS in reset (the tail through a 0.3 um switch and a 10 um long keeper, so that a 5 ns reset leaves the tail near the pair's threshold); comp_latch, the clock gating, an NMOS-tailed latch and a NOR SR latch that holds CMP until the next decision. The internal clock is NOT CLK AND CMP_EN AND NOT PD: in power-down both tails are off. Drawn: the input pair in common centroid with a dummy finger at each end of each row, the two cells mirror-symmetric about one axis and abutting at DP, DN and ACTN. |
| vcm_buf (vcm_buf_core) | A five-unit rhigh divider gives 0.4 VREF; a five-transistor OTA (PMOS pair) in unity feedback drives VCM onto about 95 pF of cap_cmim decoupling. The dominant pole is at VCM. After PD release a boosted tail and a fast divider string bring VCM up in the first 40 cycles, then hand over. |
| sar_ctrl | One-hot 12-cycle ring, code register, two-flop synchronisers on PD and RST_N; every output leaves a flip-flop. |

## Areas

| part | area | source, run |
|---|---|---|
| CDAC core, drawn (both unit arrays, attenuation capacitors, hold return, top switch and twin) | 47 433 um2 (320.8 x 147.9 um) | layout/cdac_core.py; DRC 0, LVS matched, CI |
| comparator, drawn: comp_pre (input pair, tail and its parking switch, resets, CD1 and CD2) | 1 524.4 um2 (48.61 x 31.36 um) | layout/comp.py; DRC 0, LVS matched, `signoff run signoff/comp.toml --only drc,lvs`, commit 17ebf16 |
| comparator, drawn: comp_latch (clock gating, latch, SR latch), abutting comp_pre | 726.6 um2 (24.48 x 29.68 um) | layout/comp.py; DRC 0, LVS matched, CI |
| input switches, drawn: sw_in (switches, bootstrap with Cb, phase generator) | 6 549.5 um2 (81.34 x 80.52 um) | layout/sw_in.py; DRC 0, LVS matched, `signoff run signoff/sw_in.toml --only drc,lvs`, commit 0a5c08f |
| input reservoir, drawn: vin_cap (two 50 x 50 um cap_cmim) | 5 273.6 um2 (103.0 x 51.2 um) | layout/sw_in.py; DRC 0, LVS matched, the same run |
| SAR logic, routed (rtl/sar_ctrl.sv, the kit's OpenROAD flow) | die 12 982 um2 (113.9 x 113.9 um), core 5 915 um2; 175 cells, 47 flip-flops | make logic-flow, CI |

The rest of the macro (cdac_drv, vcm_buf) is not drawn yet; the wire loads of the nets between blocks are
estimates in breve_core. The area budget of the single-channel macro is 0.14 mm2: one MIM layer, so the VCM buffer's 90 pF of
decoupling, the input reservoir and the bootstrap capacitor (about 0.07 mm2 of cap_cmim) cannot sit over the core.

## SAR logic

rtl/sar_ctrl.sv goes through the kit's stock OpenROAD flow (flow/run.sh, platform ihp-sg13g2) with these
constraints:
- a 96 MHz clock;
- every output within 0.751 ns of CLK;
- CMP accepted until 3.7 ns after CLK falls;
- RST_N and PD asynchronous;
- the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, each with a 5% derate.

| figure | value | run |
|---|---|---|
| worst setup slack after routing | +0.080 ns (slow) | make logic-flow, CI |
| worst hold slack after routing | +0.112 ns (fast) | make logic-flow, CI |
| route DRC and antenna violations | 0 | make logic-flow, CI |

The logic bench (tests/logic/tb_logic.sv) checks the logic around the model with ideal parameters. It runs
1100 conversions: the six levels first, then seeded levels across and past the full scale, many of them 0.02
LSB from a code edge. It also makes a PD pulse and an RST_N pulse in the middle of a conversion, and a PD
pulse during tracking. Each word is compared with the ideal quantiser of the model's own sample, and each EOC
with the 12-cycle and 62-edge timing. It read 0 failures in 1100 conversions (CI).

## Plots

- the staircase at every corner: doc/staircase.png
- the wake at every corner: doc/wake.png
- the model's spectrum: doc/spectrum.png
- DNL and INL: doc/linearity.png
- the drawn core: doc/cdac_core_layout.png
- the drawn comparator: doc/comp_layout.png
- the drawn input switches: doc/sw_in_layout.png
- the routed logic: flow/sar_ctrl_routed.png

doc/plots.py draws the first three from CI's run, from what the posts and the model printed or wrote, never
from the waveforms.

![Staircase](staircase.png)

![Wake from power-down](wake.png)

![Model spectrum](spectrum.png)

![DNL and INL](linearity.png)

![Drawn CDAC core](cdac_core_layout.png)

![Drawn comparator, comp_pre (left) and comp_latch (right)](comp_layout.png)

## Estimates and limits of this characterisation

- The comparator's noise is a .noise estimate. ngspice has no periodic noise analysis, and its devices are
  silent in transient.
- Every SNDR figure comes from the model.
- The crossings of the ranges that the three corners leave out are in doc/crossings.md (commit 49c34d8).
