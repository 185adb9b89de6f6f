# breve-telemetry datasheet

10-bit, 8 MS/s SAR ADC hard macro, IHP SG13G2, 1.2 V. Preliminary: the figures below are transistor simulations
(ngspice 45, the kit's models) from CI's run named in README.md (*Results*: commit 2d87271) unless a line names
another run or says *estimate*. The CDAC core is drawn; every run that uses it simulates its extracted netlist
(**extracted**), with the other blocks as schematics; runs without it are **schematic**. The model's SNDR does not
exist yet.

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

Bench wake at each corner, commit d9433a1 (schematic core), four flagged words after release; CI's run on 2d87271
(extracted core) read the same: 638.9 ns and no word off at every corner, codes 1023 and 0.

## Performance

| quantity | condition | figure | netlist |
|---|---|---|---|
| code error, six levels | typ, slow, fast; 96 MHz | 0 LSB: every code exact | extracted |
| code error, six levels | typ, 120 MHz | 0 LSB: every code exact | extracted |
| active analog power (VDD + VREF + IBIAS) | 8 MS/s, typ | 0.227 mW (0.199 slow, 0.262 fast; 0.263 at 120 MHz) | extracted |
| power-down current (VDD + VREF + IBIAS) | fast, 1.26 V, 110 C, clock stopped | 1.45 uA | extracted |
| wake: PD release to the first flagged word | VCM from 0 V, codes 1023 and 0 | 638.9 ns at every corner, no flagged word off (limit 1 us) | extracted |
| comparator decision at 1 mV | worst of VCM, VCM +/- 30 mV | 1.27 ns typ, 1.61 slow, 1.14 fast | schematic |
| comparator offset sigma, at its input | typ, 30 mismatch samples | 1.42 mV (about 2.1 mV at VIN) | schematic |
| comparator noise, referred to VIN | .noise estimate, through alpha | 208 uV typ, 172 slow, 261 fast | extracted (alpha) |
| MSB-cycle DAC settling to 0.5 LSB | slow | 0.87 ns | extracted |
| DNL at the bit carries, no mismatch | every corner | within 0.054 LSB | extracted |
| DNL sigma at the MSB carry | typ, 30 mismatch samples | 0.205 LSB | extracted |
| VCM buffer phase margin | all corners, normal and boosted | 91 deg | schematic |

The array's attenuation (alpha = 0.69, from the 0.97 pF capacitor that keeps the top plate above VSS) makes the
comparator's offset and noise count 1/alpha = 1.45x at the input. *Estimate* (hand sum of the block figures above,
not the model): quantisation 338 uV, comparator 261 uV at fast, kT/C of top plate and hold 48 uV and capacitor
mismatch about 163 uV (the design review's figure, R12) give about 460 uV rms, an SNR of about 59.3 dB for a
full-scale sine at 1.2 V, against the specification's SNDR of at least 56 dB. The SNDR
itself will come from the model.

## Drawn core

The CDAC core (cdac_core: both unit arrays, the attenuation capacitors, the hold return and the two top-plate
switches) is drawn by layout/cdac_core.py from the kit's PCells: 47 433 um2 (320.8 x 147.9 um), two mirrored
32 x 32 arrays of 1.2 um cap_cmim units, each in a ring of dummy units on VSS, the upper bits in whole columns in
mirrored pairs about the centre, the top switch and its twin as a mirrored pair between the arrays. DRC 0 errors and
LVS matched (signoff/cdac_core.toml, CI's run above). Each unit sees the same extracted wiring to TOP, so the bit
weights stay within 0.05 LSB of binary.

![Drawn CDAC core](cdac_core_layout.png)

## Plots

![Staircase at typical](staircase_typ.png)

![Wake from power-down](wake.png)

Both drawn by `make plots` from the records of a `make check` run; each plot names its run.

## Not yet characterised

SNDR near Nyquist (the model); linearity beyond the six levels; the logic's timing through the flow; the rest of
the macro's layout (only the CDAC core is drawn). signoff/pending lists each. The crossings of the ranges that the
three corners leave out are in doc/crossings.md.
