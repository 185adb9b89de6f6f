# breve-telemetry datasheet

10-bit, 8 MS/s SAR ADC hard macro, IHP SG13G2, 1.2 V. Preliminary: the figures below are schematic simulations
of the first-cut transistors (ngspice 45, the kit's models) from the run named in README.md (*Results*), unless a
line says *estimate*. Nothing is drawn yet; the extracted figures and the model's SNDR do not exist yet.

## Ports

| port | dir | meaning |
|---|---|---|
| VIN | in | input, 0 .. VREF; samples onto 2.4 pF of bottom plates behind an internal 7.5 pF reservoir (drive it from <= 100 ohm) |
| VREF | supply | DAC reference, equal to VDD, a pin of its own |
| VDD, VSS | supply | analog supply, 1.14 .. 1.26 V |
| DVDD | supply | logic supply (the SAR logic and its interface buffers), = VDD |
| IBIAS | in | 5 uA bias current sunk into the macro; blocked in power-down |
| CLK | in | master clock, 96 MHz for 8 MS/s (120 MHz for 10 MS/s), 12 cycles a conversion |
| PD | in | power-down, asynchronous, active high; the clock may stop while PD is high |
| RST_N | in | logic reset, asynchronous, active low; released through a two-flop synchroniser |
| DOUT[9:0] | out | the converted word, straight binary, LSB = VREF/1024 |
| EOC | out | end of conversion: high for the cycle in which DOUT holds a new word |

## Transfer

Code k for VIN in [k, k+1) x VREF/1024 (truncating, straight binary). An input at a code centre, (k + 0.5) LSB,
reads k. The six staircase levels (codes 6, 1019, 513, 423, 682, 194, each approached by a step, one of them
full scale upward) read exactly at every corner and at 96 and 120 MHz.

## Timing

One conversion is 12 clock cycles, counted by a one-hot ring:

| cycle | TRK | what happens |
|---|---|---|
| 0 | 1 | EOC high, DOUT holds the word of the previous conversion; bottom plates track VIN, top plate at VCM |
| 1 | 1 | tracking (about 2 clock periods in all: 20.8 ns at 96 MHz) |
| 2 | 0 | on its rising edge the top switch opens, then the input switches (>= 100 ps later), then the drivers (>= 100 ps later): VIN is sampled; the MSB is tried |
| 3 .. 11 | 0 | bits 8 .. 0 are tried, one a cycle; the comparator decides while CLK is low |
| next 0 | 1 | DOUT <= {D[9:1], CMP}, EOC rises |

Latency: the sampling instant is the rising edge into cycle 2; the word appears on the rising edge 10 cycles later
(plus the logic's clock-to-output). Read DOUT while EOC is high.

## Power-down and wake

PD high parks every analog block at once: comparator and VCM buffer tails off, every switch open, drivers high
impedance, divider and IBIAS path open, VCM pulled to VSS. The logic holds cycle 0; PD entry never raises EOC. On
release the logic restarts through its synchroniser, the VCM buffer runs a boosted tail for the first 40 cycles,
and conversions start two clock edges later. A conversion that samples while the boost runs (the first four) is
not flagged: EOC stays low and DOUT keeps its last word, since VCM is still rising from VSS. The first EOC comes
at the 62nd rising edge of CLK after release (61 if the release meets an edge), about 0.64 us at 96 MHz, with
the fifth conversion's word; from it on every flagged word is valid. A release of RST_N holds the same way, so
after power-up no word is flagged before VCM has had its boost, whatever the order of PD and RST_N.

| wake, from VCM = 0 V | typ | slow | fast |
|---|---|---|---|
| PD release to the first flagged word (code 1023; code 0) | 638.9; 638.9 ns | 638.9; 638.9 ns | 638.9; 638.9 ns |
| flagged words more than 2 LSB off (code 1023; code 0) | 0; 0 | 0; 0 | 0; 0 |
| VCM at the first flagged sample, against the run's last (code 1023) | +0.8 mV | -1.6 mV | +2.0 mV |
| VCM at the first sample after release (held; code 1023) | 0.139 V | 0.111 V | 0.186 V |

Schematic, bench/wake at each corner, commit d9433a1, four flagged words after release.

## Performance

| quantity | condition | figure |
|---|---|---|
| code error, six levels | typ, slow, fast; 96 MHz | 0 LSB: every code exact |
| code error, six levels | typ, 120 MHz | 0 LSB: every code exact |
| active analog power (VDD + VREF + IBIAS) | 8 MS/s, typ | 0.165 mW (0.146 slow, 0.189 fast) |
| power-down current (VDD + VREF + IBIAS) | fast, 1.26 V, 110 C, clock stopped | 1.47 uA |
| wake: PD release to the first flagged word, every flagged word within 2 LSB | VCM from 0 V, codes 1023 and 0 | 638.9 ns at every corner, no word off (limit 1 us) |
| comparator decision at 1 mV | worst of VCM, VCM +/- 30 mV | 1.22 ns typ, 1.57 slow, 1.09 fast |
| comparator offset sigma, at its input | typ, 30 mismatch samples | 2.08 mV |
| comparator noise, at its input | typ, .noise estimate | 239 uV rms |
| MSB-cycle DAC settling to 0.5 LSB | slow | 0.46 ns |
| VCM buffer phase margin | all corners | 91 deg |

The array's attenuation (alpha = 0.69, from the 0.97 pF capacitor that keeps the top plate above VSS) makes the
comparator's offset and noise count 1/alpha = 1.45x at the input: an offset sigma of about 3.0 mV and a noise of
about 350 uV rms referred to VIN. *Estimate* (hand sum of the block figures, not the model): quantisation
338 uV, comparator ~350 uV, kT/C of top plate and hold 48 uV give about 490 uV rms, an SNR of about 58.8 dB for a
full-scale sine, against the specification's SNDR of at least 56 dB. The SNDR itself will come from the model.

## Plots

![Staircase at typical](staircase_typ.png)

![Wake from power-down](wake.png)

Both from the run named in README.md (*Results*), schematic.

## Not yet characterised

The drawn core and its extracted figures; SNDR near Nyquist (the model); linearity beyond the six levels; the
logic's timing through the flow. signoff/pending lists each.
