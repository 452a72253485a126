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

The macro is 223.9 x 238.5 um. Every signal and reference pin leaves the bottom edge, where the
column's sequencer and buffers sit; x is the pin's centre from the macro's left edge. The supplies
are metal-4 rings down both sides and along the bottom (VSS outside, VDD inside, 2 um each), and
SN is the bond pad at the top. The LEF abstract (`make macro`) gives each pin with its use and the
rest of the macro as obstructions.

| pin | direction | function | edge, layer | x (um) |
|---|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | left, right and bottom rings, metal 4 | 3.0 to 5.0 (left) |
| VSS | supply | ground | left, right and bottom rings, metal 4 | 0.4 to 2.4 (left) |
| SN | analog in | the pixel's sense node (bonded diode) | top, metal 5 pad 4 x 4 um | 31.2 (y 235.2) |
| VRST | reference in | reset level, 1.3 V from the host | bottom, metal 3 | 10.0 |
| VCM | reference in | output common mode, VDD / 2 from the host | bottom, metal 2 | 209.1 |
| PD | in | power-down, active high, asynchronous | bottom, metal 2 | 214.7 |
| PRST, S1, S2, SGN, ARST | in | plate reset, sample, transfer, chopper sign, accumulator reset | bottom, metal 3 | 6.0, 6.8, 7.6, 8.4, 9.2 |
| RSTB, CLAMP | in | pixel reset (low), clamp | bottom, metal 3 | 10.8, 11.6 |
| CA1, CA2 | in | refresh phases of CMFB #1 | bottom, metal 2 | 144.1, 148.1 |
| CB1, CB2 | in | refresh phases of CMFB #2 | bottom, metal 2 | 217.1, 217.9 |
| FTRK, FHLD | in | flip-around track and hold | bottom, metal 2 | 215.5, 216.3 |
| OUTP, OUTN | analog out | differential output, into up to 1 pF each | bottom, metal 2 | 213.9, 213.1 |
| clk, rst_n, start | in (gf_seq) | 16 MHz clock, reset (low), frame request | gf_seq's own block | |
| ready, valid | out (gf_seq) | a START is taken; the output may be sampled | gf_seq's own block | |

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
| before, 8 samples | 50 to 177 | sample tick j = (t - 50) mod 16: PRST at j = 0, S1 at j = 2 to 6, S2 at j = 8 to 14, SGN = 0 |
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
PRST ties both plates of Cs to VCM for one tick before each S1, so plate A meets the floating X at
VCM and each sample takes exactly k (V_X - VCM) from it. The bottom-plate order within S1 (the VCM
side of Cs opening first) is made inside gf_acc by a local delay of a few nanoseconds.

## Power-down and wake-up

PD high, or rst_n low, forces the safe state at once, between clock edges: the pixel in reset,
CLAMP and ARST on, FHLD on (the flip-around holds its parked level, so OTA #2 never runs open
loop), PRST, S1, S2, SGN, the refresh phases and FTRK off, READY and VALID low. The
bias nodes are clamped and the supply current is leakage only. On release a two-flop synchroniser
restarts the sequencer; READY rises on the 79th clock edge after PD falls (at most 4.94 us), so a
START pulsed for one clock 5.00 us after PD falls starts a frame. The refresh phases free-run
meanwhile, so both CMFB loops converge before the frame's own reset.

![bias currents after PD falls, four corners](wakeup.png)

The bias start-up after PD falls (startup bench, its second case: each probe current over its
settled value): every current stays within 1 % from 1.22 us at the worst (ss_cold, the start-up
row's worst of a supply ramp and a PD release), long before the START at +5 us. The frame that
START begins has its gain within 0.004 to 0.012 % of a settled frame's (wakeup bench; the table
below). A power-down in the middle of a frame leaves the next frame within 0.49 % of a settled
one, since S1 empties Cs in every frame's reset. From each PD release to the next FTRK the outputs
stay parked: at most 10.3 mV apart (the flip-around held, its Ch emptied in PD; the drawn
flip-around is a few femtofarads off symmetric, design notes 54). Plot by
`scripts/plots.tcl` (`make datasheet`) from the run named under the table.

## Electrical characteristics

The channel's rows run in ngspice with every analog block on transistors and gf_seq in the loop
(Icarus through d_cosim). "Macro extracted": the whole macro from its Magic extraction
(capacitance only), flat, every block and the wiring between them; a bench that takes one block
alone runs that block extracted. The noise bench runs the drawn pixel too, so its front-end line
covers the pad and the pixel's wiring, beyond what the noise row of the specification asks (a
schematic front end). "Model": the real-number model with its parameters from block
runs at the same corner. Corners: tt (1.8 V, 25 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V,
85 C), ff_hot (1.98 V, 85 C).

![output against charge at four corners, and the INL](transfer.png)

![noise lines at four corners](noise.png)

Both plots by `scripts/plots.tcl` (`make datasheet`) from the run named below: the channel bench's
six frames of 0 to 3000 e with the residual from its fit over 100 to 3000 e, and the noise bench's
lines.

The model's parameter table has no noise line: in CI the model bench leaves its noise run out
(the comparison runs the model noiseless), and `make model` adds it for the spectrum.

<!-- begin table -->
<!-- generated by scripts/datasheet.tcl from signoff run of every configuration on commit ff5917f: do not edit by hand -->
Electrical characteristics over the four corners, from signoff run of every configuration on commit ff5917f. A limit marked (own) is the project's, not the specification's.

| parameter | min | typ (tt) | max | limit | unit | netlist | status |
|---|---|---|---|---|---|---|---|
| conversion gain, differential | 95.76 | 99.12 | 99.12 | 90 to 150 | uV/e | macro extracted | met |
| gain mismatch, sigma/mean (10 samples, tt) |  | 0.0023 |  | <= 0.01 |  | macro extracted | met |
| INL, 100 to 3000 e, of 3000 e | 0.0078 | 0.009 | 0.02 | <= 0.5 | % | macro extracted | met |
| input-referred noise, estimate | 18.29 | 18.32 | 20.69 | <= 30 | e rms | macro extracted | met |
| active power |  | 0.146 |  | <= 0.55 | mW | macro extracted | met |
| power-down current | 0.00018 | 0.0029 | 0.488 | <= 2 | uA | macro extracted | met |
| wake-up: frame 5 us after PD release, gain error | 0.004 | 0.01 | 0.012 | <= 1 | % | macro extracted | met |
| bias start-up, to 1 % of settled current | 0.584 | 0.838 | 1.222 | <= 5 | us | bias extracted | met |
| OTA #1 phase margin, DM, accumulate phase | 83.41 | 87.2 | 87.37 | >= 55 | deg | core extracted | met |
| OTA #1 phase margin, CM | 89.42 | 89.84 | 89.88 | >= 55 | deg | core extracted | met |
| OTA #1 phase margin, reset | 75.85 | 84.48 | 84.81 | >= 55 | deg | core extracted | met |
| OTA #2 phase margin, DM | 78.63 | 86.36 | 87.13 | >= 55 | deg | gf_out, core extracted | met |
| OTA #2 phase margin, CM | 89.57 | 89.89 | 89.92 | >= 55 | deg | gf_out, core extracted | met |
| OTA DC gain over +-0.3 V differential | 67.30 | 73.21 | 73.21 | >= 66 (own) | dB | OTA extracted | met |
| gf_core supply current | 20.60 | 29.09 | 40.02 | <= 60 (own) | uA | core extracted | met |
| switch Ron, clamp | 1.306 | 2.044 | 7.260 | <= 10 (own) | kOhm | pixel extracted | met |
| switch Ron, Ch path and CMFB | 3.210 | 5.163 | 19.75 | <= 20 (own) | kOhm | extracted | met |
| switch Ron, Cs path | 2.711 | 4.318 | 16.48 | <= 20 (own) | kOhm | extracted | met |
| leakage drift over a frame, X and Ch | 6e-06 | 4.8e-5 | 0.026 | <= 1 (own) | mV | extracted | met |
| leakage drift over a frame, summing nodes | 3.2e-06 | 0.00058 | 0.315 | <= 1 (own) | mV | extracted | met |
| frame after 10 us idle, 2 nA from CMFB #2, gain error | 0.012 | 0.017 | 0.042 | <= 1 (own) | % | macro extracted | met |
| frame after a mid-frame PD, gain error | 0.326 | 0.479 | 0.488 | <= 1 (own) | % | macro extracted | met |
| reference current while supplies come up | 4.830 | 5.378 | 5.926 | <= 10 (own) | uA | macro extracted | met |
| outputs from PD release to the first FTRK, abs(OUTP - OUTN) | 7.849 | 8.934 | 10.33 | <= 50 (own) | mV | macro extracted | met |
| SN's whole capacitance, pixel alone | 7.875 | 7.975 | 8.091 | <= 8.2 (own) | fF | pixel extracted | met |
| coupling from a 3000 e neighbour, at X | 0.018 | 0.021 | 0.024 | <= 3 (own) | e | pair extracted | met |
| coupling from the neighbouring macro, 3000 e | 4.2e-05 | 4.7e-5 | 4.9e-05 | <= 3 (own) | e | two macros extracted | met |
| conversion gain, the macro's own configuration |  | 99.07 |  | 90 to 150 (own) | uV/e | macro extracted | met |
| flip-around Ch-path Ron, gf_fa alone | 2.708 | 4.319 | 16.43 | <= 20 (own) | kOhm | gf_fa extracted | met |
| bias start-up, gf_bias alone | 0.584 | 0.838 | 1.222 | <= 5 (own) | us | gf_bias extracted | met |
| VCM path on-resistance, gf_vcm alone | 0.100 | 0.163 | 0.801 | <= 1.0 (own) | kOhm | gf_vcm extracted | met |
| OTA #2 phase margin, gf_out's own configuration | 78.63 | 86.36 | 87.13 | >= 55 (own) | deg | gf_out extracted | met |
| accumulator steps against the droop law | 0.611 | 0.626 | 0.693 | <= 1 (own) | % | core extracted | met |
| model gain |  | 98.26 |  | 90 to 150 (own) | uV/e | model | met |
| model against transistors, gain | 0.05 | 0.865 | 0.910 | <= 2 | % | model | met |
| sequencer bench around the model, failures |  | 0 |  | <= 0 |  | logic, Icarus | met |
| reset test, outputs unknown after reset |  | 0 |  | <= 0 |  | logic, Icarus | met |
| reset test, registers unknown after reset |  | 0 |  | <= 0 (own) |  | logic, Icarus | met |
| sequencer routed (OpenROAD, sky130hd), violations |  | 0 |  | <= 0 |  | flow | met |
| sequencer setup slack, slow and fast, 5 % derate |  | 2.371 |  | >= 0 | ns | flow | met |
| sequencer hold slack, slow and fast, 5 % derate |  | 0.103 |  | >= 0 | ns | flow | met |

Noise lines (estimate: .noise on each phase with the CMS weights, plus kT/C), from the same run:

| line, e rms at SN | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| front end (follower, sink, clamp, switches) | 13.74 | 12.70 | 14.55 | 14.87 |
| OTA #1 in the transfers | 7.727 | 10.45 | 10.91 | 7.479 |
| Cs kT/C, 16 samples | 8.487 | 7.207 | 8.901 | 9.865 |
| OTA #1 at the flip-around's sampling | 1.804 | 1.864 | 2.246 | 1.854 |
| clamp and reset residue | 1.580 | 1.340 | 1.671 | 1.828 |
| plate reset kT/Cs | 2.049 | 1.738 | 2.162 | 2.373 |
| ARST kT/Cf | 1.536 | 1.321 | 1.624 | 1.769 |
| flip-around kT/Ch | 1.198 | 1.030 | 1.266 | 1.382 |
| OTA #2 | 1.088 | 1.101 | 1.281 | 1.184 |
| total (rss) | 18.32 | 18.29 | 20.69 | 19.83 |

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| dark-frame pedestal, mV | -25.29 | -21.28 | -22.26 | -33.03 |
| output ripple over VALID, uV p-p | 807.9 | 547.3 | 543.5 | 928.1 |

The real-number model's parameters, from the model bench's block runs at each corner of the same run:

| parameter | tt | ss_cold | ss_hot | ff_hot | from |
|---|---|---|---|---|---|
| c_sens_ff | 10.40 | 10.40 | 10.40 | 10.40 | bench sensor, 10.4 fF at 18 V |
| v_sens0 | 18.00 | 18.00 | 18.00 | 18.00 | bench sensor |
| v_sens | 17.98 | 17.99 | 17.98 | 17.98 | pixel block: V(HV) - V(SN) after reset |
| c_pix_ff | 3.772 | 3.767 | 3.816 | 3.807 | pixel block: 2000 e over the SN step, less the sensor's C(V) |
| a_sf | 0.823 | 0.829 | 0.816 | 0.815 | pixel block: COL step over SN step |
| r_on | 0.929 | 0.929 | 0.927 | 0.927 | accumulator block: (1 - k) times X's step over COL's |
| k_droop | 0.068 | 0.069 | 0.07 | 0.069 | accumulator block: X's decay over 16 samples |
| tau_col_ns | 84.08 | 94.92 | 111.1 | 70.61 | pixel block: X to 63 % of its step, S1 on |
| cs_ff | 309.6 | 345.8 | 349.2 | 273.6 | capacitor block: Cs at 401 kHz |
| cf_ff | 324.5 | 371.6 | 371.8 | 281.4 | capacitor block: Cf at 401 kHz |
| settle_s2 | 0.942 | 0.954 | 0.951 | 0.938 | accumulator block: step gain over 2 Cs / Cf |
| a_fa | 0.999 | 0.998 | 1.003 | 0.998 | flip-around block: output over a 0.2 V input step |
| ped_acc_mv | -26.55 | -21.25 | -22.17 | -35.81 | accumulator block: dark sum after 16 transfers |
| ped_fa_mv | -0.311 | -0.270 | -1.166 | -0.361 | flip-around block: output at zero input |
<!-- end table -->

## The pixel and its neighbour

The sense node is a 4 x 4 um metal-5 pad with a 3 x 3 um passivation opening for the diode
tier's bond, centred on the pixel's width and over bare substrate. The reset pfet and the source
follower sit beside it, so SN's route is a short metal-5 tab and one via stack. The drawn SN adds
1.9 fF to the schematic's devices, every capacitance counted whole (the pixel bench holds COL at
AC ground, so no bootstrapping hides any of it); with the bench sensor's 10.4 fF the node is the
main term of the gain, and the follower's and sink's noise is referred to it.

Two pixels mirrored about the edge along which their X and COL lines run to the cores are the
closest any array floorplan puts a neighbour's moving nets. With a 3000 e hit in the neighbour
and none here, this pixel's X moves by the equivalent of 0.018 to 0.024 e (0.011 e of it through
SN), from `.ac` on the extracted pair (`signoff/gf_pixel_pair.toml`), against a bar of 3 e. A
planted slip that leads the neighbour's COL up beside this pad on metal 5 at minimum spacing reads
119 to 131 e, so the extraction does see couplings of an attofarad there. A transient frame on the
pair at tt (`make pixel`) resolves about 3 e at its tolerance and reads zero; on an earlier
drawing whose pads sat side by side it read 119.9 e against the `.ac` bench's 119.4 e.

![two pixels mirrored about their shared edge: the pads at the top, Ccl and the column band limit
below, the clamp switches and the pins at the bottom](gf_pixel_pair.png)

## Event weights outside the hit slot

An event is weighted fully when it arrives where no sample sees it move: the hit slot and the
ticks on either side between an S1's fall and the next S1 (ticks 169 to 197 within 1 %). Charge
that arrives during the before-samples is subtracted by the before-samples after it and, less
the droop, added by all eight after-samples, so its weight runs from -0.43 (just after the clamp
opens) up to 1; charge during the after-samples misses the samples before it, so its weight falls
to 0 by the last one. Charge in the reset slot is drained; charge in the clamp slot is stored by
the clamp, except the part the column has not yet settled when the clamp opens (84 ns a time
constant, at tt).

| slot | ticks | weight |
|---|---|---|
| reset | 0 to 31 | 0 |
| clamp | 32 to 47 | -0.23 to 0 |
| release | 48, 49 | -0.43 |
| before 1 | 50 to 65 | -0.43 to -0.29 |
| before 2 | 66 to 81 | -0.29 to -0.14 |
| before 3 | 82 to 97 | -0.14 to 0.01 |
| before 4 | 98 to 113 | 0.02 to 0.19 |
| before 5 | 114 to 129 | 0.19 to 0.37 |
| before 6 | 130 to 145 | 0.37 to 0.56 |
| before 7 | 146 to 161 | 0.56 to 0.77 |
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
seed 1, with the tt parameters of `make model CORNER=tt` on 0e38998, the macro extracted (model
gain 98.26 uV/e, as in the model bench of the ff5917f runs; readout noise 18.3 e, the noise bench's
estimate):

| figure | value |
|---|---|
| K-alpha peak | 5899.1 eV |
| FWHM at K-alpha | 197.5 eV (+- 2.1 statistical) |
| its parts: Fano, readout noise, root sum of squares | 117.2, 157.5, 196.3 eV |
| K-alpha count (window mean +- 3 sigma, 5648 to 6151 eV) | 4334 of 4341 drawn |
| K-beta peak, count | 6488.5 eV, 657 |
| time | 1.3 s per 1000 events |

With the arrival spread over all 339 ticks of the frame (`-random_tick`), the frame weights move
most events off the peak: 449 K-alpha events stay in its window and the FWHM is 240.6 eV.

![Mn K spectrum through the model, tt](spectrum.png)

## Layout

![the macro as drawn: the pixel top left with its pad, gf_vcm and gf_bias over gf_out on the right,
gf_core along the bottom over the pin band, the supply rings down both sides](gf_channel.png)

The whole channel is one hard macro, 223.9 x 238.5 um, drawn in Magic Tcl with the kit's device
generators (`layout/gf_channel.tcl`, one script a block below it). The pixel sits top left, with
its pad where gf_pixel puts it; gf_core runs along the bottom, its X input right under the pixel's
clamp capacitor, so X's route is 15 um of metal 3 that no phase line runs beside. gf_out (the
flip-around, OTA #2 and CMFB #2) sits right of the pixel, and gf_vcm and gf_bias above it. A band
between the rows carries X, VCMI, the accumulator outputs and the pixel's lines; the right margin
carries the bias lines, the outputs and gf_out's phases down to the bottom edge, one metal-2 column
a net, with the bias columns between the quiet VCM columns and the outputs. The bias lines cross the
phase lines only at right angles and are not shielded. The supply rings are 2 um of metal 4;
the frame bench on the extracted macro draws at most 0.30 mA from VDD at tt, at a switch edge,
against a mean of 81 uA (a copy of the `frame` deck of the gf_channel run that also measures
i(vdd)), far inside what 2 um of metal 4 carries.

The outline sets the pixel pitch: 223.9 um across and 238.5 um along the column, as an array
steps one macro a pixel. Two macros stepped side by side (`signoff/gf_channel.toml`, the left
neighbour's right margin against this macro's pixel) couple 4.2e-5 to 4.9e-5 e into this one for
a 3000 e event in the neighbour, from `.ac` on the two macros extracted together with the
neighbour's SN, ACCP/ACCN and OUTP/OUTN as aggressors at a frame's swing, against a bar of 3 e.
Stepping puts the neighbour's pixel a whole macro away, so its own moving nets, not its pixel,
are the ones beside this pixel. The macro above, whose pin band faces this macro's pad, was not
simulated.

Each block ends its own sign-off with zero DRC errors (KLayout deck and Magic) and an LVS match:
gf_pixel 50.4 x 148.5 um, gf_core 176.5 x 67.6 um, gf_out 146.9 x 67.6 um (gf_fa 61.7 x 42.5 um),
gf_bias 57.0 x 31.6 um, gf_vcm 50.4 x 30.0 um; so do the macro and the stepped pair. The sequencer's
place-and-route (OpenROAD, sky130hd) has 278 cells and stays its own block, one for each column.
