# gayfeather-cms datasheet

gayfeather-cms is one channel of a hybrid soft X-ray imager, a SKY130 (sky130A) hard macro built
from 1.8 V transistors. A bonded diode tier sits above it; the channel turns one pixel's sense node
into a differential voltage, one value per event, by switched-capacitor correlated multiple
sampling. A clamp capacitor stores the source-follower level at frame start; the accumulator then
adds eight samples after the hit and subtracts eight taken before it, each the change from the
clamp, so the pedestal never accumulates; a flip-around stage holds the result for the ADC. A
power-down pin and a defined wake-up let the host gate idle columns. Gain and pedestal are
untrimmed.

Figures below name the run that made them and whether the blocks ran as schematic, extracted
(Magic, capacitance only) or through the real-number model. Every noise figure is an estimate:
ngspice's transient is noiseless and has no periodic noise analysis, so noise is `.noise` on each
phase, weighted by the frame, plus kT/C.

## Block diagram

```
 HV (VRST + 18 V)
   |  sensor (bench model): linearly graded junction, 10.4 fF at 18 V; holes: SN rises
   SN --+------------------------------------+
        | gf_pixel                           |
 VRST --[reset pfet, RSTB; n-well on VRST]   |
        +--|source follower|-- COL --[sink, VBN] -- 6 pF column band limit
                    COL --||Ccl 4 pF||-- X --[clamp TG, CLAMP]-- VCMI
 VCM --[gf_vcm: lvt nfets gated by VDD]-- VCMI (2 pF)
   X --> gf_acc: S1 samples X on Cs (250 fF drawn) against VCMI, bottom plate first;
         S2 floats Cs across the summing nodes, SGN swaps its plates and chops OTA #1;
         Cf 300 fF a side, ARST resets it
         --> gf_ota #1 (folded cascode) + gf_cmfb #1            [gf_core, drawn]
   ACCP/ACCN --> gf_fa: flip-around track-and-hold, Ch 500 fF a side
         --> gf_ota #2 + gf_cmfb #2 --> OUTP/OUTN, each into the ADC's 1 pF
   gf_bias (beta multiplier, start-up, PD) --> VBN VBP VCN VCP
   gf_seq (SystemVerilog, 16 MHz) --> the phases; READY VALID
```

The conversion gain is CG = (q / C_SN) A_SF r W (2 Cs / Cf) A_FA, with r = Ccl / (Ccl + Cs + Cx),
the droop k = Cs / (Ccl + Cs + Cx) that each S1 takes from the floating X, and
W = sum over the eight after-samples of (1 - k)^(i - 1).

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| SN | analog in | the pixel's sense node (bonded diode) |
| VRST | reference in | reset level, 1.3 V from the host |
| VCM | reference in | output common mode, VDD / 2 from the host |
| PD | in | power-down, active high, asynchronous |
| RSTB, CLAMP, ARST, S1, S2, SGN | in | pixel reset (low), clamp, accumulator reset, sample, transfer, chopper sign |
| CA1, CA2, CB1, CB2 | in | refresh phases of CMFB #1 and #2 |
| FTRK, FHLD | in | flip-around track and hold |
| OUTP, OUTN | analog out | differential output, into up to 1 pF each |
| clk, rst_n, start | in (gf_seq) | 16 MHz clock, reset (low), frame request |
| ready, valid | out (gf_seq) | a START is taken; the output may be sampled |

gf_seq drives the phase pins; READY and VALID go to the host.

## Operating conditions

| condition | value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| VRST | 1.3 V, through up to 200 Ohm |
| VCM | VDD / 2, through up to 200 Ohm |
| sensor bias (bench) | HV = VRST + 18 V |
| clock | 16 MHz (1 tick = 62.5 ns; 1 us a sample) |
| charge range | 0 to 3000 e per event |

VDD, VRST and VCM may come up in any order: the reset pfet's n-well is on VRST, and VCM enters
through lvt nfets gated by VDD (gf_vcm), so no order forward-biases a junction; the peak current
from a reference while they come up is in the table below. The references see only gates,
switches and capacitors. START must be synchronous to the clock (gf_seq has no synchroniser on it).

## Frame timing

A frame starts on the clock edge that sees START high while READY is high; that edge begins tick 0
and READY falls on it. A frame is 338 ticks; with START held high frames follow every 339 ticks
(21.19 us).

| slot | ticks | phases |
|---|---|---|
| reset | 0 to 31 | RSTB = 0, CLAMP = 1, ARST = 1, S1 = 1 (Cs emptied against the clamped X) |
| clamp | 32 to 47 | RSTB = 1, CLAMP = 1, ARST = 1 |
| release | 48, 49 | CLAMP falls at 48, ARST at 49 |
| before, 8 samples | 50 to 177 | sample tick j = (t - 50) mod 16: S1 at j = 0 to 6, S2 at j = 8 to 14, SGN = 0 |
| hit | 178 to 193 | SGN rises at 178 and stays high; the event arrives here |
| after, 8 samples | 194 to 321 | as before, SGN = 1 |
| output | 322 to 337 | FTRK 322 to 329; FHLD from 331 until the next frame's tick 321 |
| VALID | 335 to 350 | 16 ticks, running on into the next frame's reset while FHLD holds |
| idle | from 338 | READY = 1; pixel in reset, CLAMP and ARST on |

CMFB refresh is two non-overlapping phases of a 4-tick period, locked to the frame's tick inside a
frame (phase 1 at t = 1 mod 4, phase 2 at t = 3 mod 4). CMFB #1 refreshes in reset and clamp up
to tick 43 and at j = 1 and 3 of each sample, never within 4 ticks of S2 falling, and free-runs
outside frames. CMFB #2 refreshes once while FTRK is high (ticks 322 and 324), is frozen under FHLD
while VALID is high, and free-runs from the tick after VALID falls until the next frame's tick 321.
The bottom-plate order within S1 (the VCM side of Cs opening first) is made inside gf_acc by a
local delay of 6.8 to 14.5 ns (drawn).

## Power-down and wake-up

PD high, or rst_n low, forces the safe state at once, between clock edges: the pixel in reset,
CLAMP and ARST on, S1, S2, SGN, the refresh phases, FTRK and FHLD off, READY and VALID low. The
bias nodes are clamped and the supply current is leakage only. On release a two-flop synchroniser
restarts the sequencer; READY rises on the 79th clock edge after PD falls (at most 4.94 us), so a
START pulsed for one clock 5.00 us after PD falls starts a frame. The refresh phases free-run
meanwhile, so both CMFB loops converge before the frame's own reset.

![bias currents after PD falls, four corners](wakeup.png)

The bias start-up after PD falls (startup bench, its second case: each probe current over its
settled value): every current is within 1 % by 1.22 us at the worst corner (ss_cold), long before
the START at +5 us. The frame that START begins has its gain within 1 % of a settled frame's
(wakeup bench, own row of the table below). A power-down in the middle of a frame leaves the next
frame within 0.24 % of a settled one, since S1 empties Cs in every frame's reset. Plot by
`scripts/plots.tcl` (`make datasheet`) from the run named under the table.

## Electrical characteristics

The channel's rows run in ngspice with every analog block on transistors and gf_seq in the loop
(Icarus through d_cosim). "Core extracted": gf_core (gf_acc, OTA #1, CMFB #1) and OTA #2 with
CMFB #2 run from their Magic extraction (capacitance only), the pixel, the bias and the
flip-around switches as schematics. "Model": the real-number model with its parameters from block
runs at the same corner. Corners: tt (1.8 V, 25 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V,
85 C), ff_hot (1.98 V, 85 C).

![output against charge at four corners, and the INL](transfer.png)

![noise lines at four corners](noise.png)

Both plots by `scripts/plots.tcl` (`make datasheet`) from the run named below: the channel bench's
six frames of 0 to 3000 e with the residual from its fit over 100 to 3000 e, and the noise bench's
lines.

<!-- begin table -->
<!-- end table -->

## Event weights outside the hit slot

An event is weighted fully when it arrives where no sample sees it move: the hit slot and the
ticks on either side between an S1's fall and the next S1 (ticks 169 to 197 within 1 %). Charge
that arrives during the before-samples is subtracted by the before-samples after it and, less
the droop, added by all eight after-samples, so its weight runs from -0.43 (just after the clamp
opens) up to 1; charge during the after-samples misses the samples before it, so its weight falls
to 0 by the last one. Charge in the reset slot is drained; charge in the clamp slot is stored by
the clamp, except the part the column has not yet settled when the clamp opens (83 ns a time
constant, at tt).

| slot | ticks | weight |
|---|---|---|
| reset | 0 to 31 | 0 |
| clamp | 32 to 47 | -0.23 to 0 |
| release | 48, 49 | -0.43 |
| before 1 | 50 to 65 | -0.43 to -0.29 |
| before 2 | 66 to 81 | -0.29 to -0.14 |
| before 3 | 82 to 97 | -0.14 to 0.02 |
| before 4 | 98 to 113 | 0.02 to 0.19 |
| before 5 | 114 to 129 | 0.19 to 0.37 |
| before 6 | 130 to 145 | 0.37 to 0.56 |
| before 7 | 146 to 161 | 0.57 to 0.78 |
| before 8 | 162 to 177 | 0.78 to 1.00 |
| hit | 178 to 193 | 1.00 |
| after 1 | 194 to 209 | 0.90 to 1.00 |
| after 2 | 210 to 225 | 0.80 to 0.90 |
| after 3 | 226 to 241 | 0.69 to 0.80 |
| after 4 | 242 to 257 | 0.57 to 0.69 |
| after 5 | 258 to 273 | 0.44 to 0.57 |
| after 6 | 274 to 289 | 0.30 to 0.44 |
| after 7 | 290 to 305 | 0.16 to 0.30 |
| after 8 | 306 to 321 | 0 to 0.16 |
| output | 322 to 337 | 0 |

![event weight by arrival tick](weights.png)

Weights from the real-number model, noise off, 2000 e arriving 10 ns into each tick, over the
weight at tick 180 (`make weights` with the tt parameters of `make model CORNER=tt`; the model's
parameters come from block runs, below).

## Spectrum

`make spectrum EVENTS=5000` runs the model on 5000 events of Mn K-alpha (5.9 keV) and K-beta
(6.49 keV, one in eight), 3.65 eV a pair with the Fano factor 0.115, one event a frame at tick 180,
seed 1, with the tt parameters of `make model CORNER=tt` (readout noise 16.2 e, the noise bench's
estimate):

| figure | value |
|---|---|
| K-alpha peak | 5899.2 eV |
| FWHM at K-alpha | 183.2 eV (+- 2.0 statistical) |
| its parts: Fano, readout noise, root sum of squares | 117.2, 139.3, 182.1 eV |
| K-alpha count (window mean +- 3 sigma, 5666 to 6133 eV) | 4333 of 4341 drawn |
| K-beta peak, count | 6488.7 eV, 657 |
| time | 1.2 s per 1000 events |

With the arrival spread over all 339 ticks of the frame (`-random_tick`), the frame weights move
most events off the peak: 445 K-alpha events stay in its window and the FWHM is 219 eV.

![Mn K spectrum through the model, tt](spectrum.png)

## Layout

![gf_core as drawn](gf_core.png)

gf_core (gf_acc, OTA #1 and CMFB #1), drawn in Magic Tcl with the kit's device generators:
176.7 x 67.6 um (11 939 um^2), of which gf_acc 5681 um^2, gf_ota 2217 um^2 and gf_cmfb 373 um^2
(signoff's area figures). Zero DRC errors (KLayout deck and Magic) and an LVS match, for gf_core
and for each of its three cells alone. The pixel, the bias, the flip-around switches and their
assembly into the channel are not drawn yet; the sequencer's place-and-route (OpenROAD, sky130hd)
has 258 cells on a 4504 um^2 core.
