# gayfeather-cms

gayfeather-cms is one channel of a hybrid soft X-ray imager, as SKY130 (sky130A, 1.8 V devices)
transistor-level IP. A bonded diode tier sits above it; the channel turns one pixel's sense node
into a differential voltage by switched-capacitor correlated multiple sampling (CMS): a clamp
capacitor stores the source-follower level at frame start, a charge-domain accumulator adds eight
samples after the hit and subtracts eight before it (each taken as the change from the clamp, so
the pedestal never accumulates), and a flip-around stage hands the ADC one differential value per
event. It has a power-down pin and a defined wake-up, so the host can gate idle columns.

## Block diagram

```
 HV (VRST + 18 V)
   |  sensor (bench model): linearly graded junction, 10.4 fF at 18 V; holes: SN rises
   SN --+------------------------------------+
        | gf_pixel                           |
 VRST --[reset pfet, RSTB]                   |
        +--|source follower nfet|-- COL --[sink nfet, VBN]
                       COL --||Ccl 4 pF||-- X --[clamp TG, CLAMP]-- VCM
   X --> gf_acc: S1 samples X on Cs (250 fF) against VCM; S2 floats Cs across the summing nodes,
         SGN swaps its plates (before: subtract, after: add) and chops OTA #1; Cf 300 fF a side,
         ARST resets it
         --> gf_ota #1 (folded cascode) + gf_cmfb #1 (switched-capacitor CMFB)   [= gf_core]
   ACCP/ACCN --> gf_fa: flip-around track-and-hold (Ch 500 fF a side)
         --> gf_ota #2 + gf_cmfb #2 --> OUTP/OUTN, each into the ADC's 1 pF
   gf_bias (beta multiplier, start-up, PD) --> VBN VBP VCN VCP to all of the above
   gf_seq (SystemVerilog, 16 MHz) --> RSTB CLAMP ARST S1 S2 SGN CA1 CA2 CB1 CB2 FTRK FHLD; READY VALID
```

Frame (21.19 us, one event): reset 2 us, clamp 1 us, release, 8 samples before, hit slot, 8
samples after, output; 1 us a sample. The tick table is in `rtl/gf_seq.sv`.

## Results

Figures from `signoff run signoff/channel.toml`, whole, in the CI run on a clean clone of commit
51fb95d (`.ci/run`, 22 min on 8 cores; verdict SIGNOFF OPEN: everything that fails is on the
pending list). Every analog block is on transistors, as schematics: no layout is drawn yet, so the
rows that the specification judges on the extracted core (noise, phase margins) are judged here on
the schematic, with estimated wire loads (see `signoff/pending`). Corners: tt (1.8 V, 25 C),
ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_hot (1.98 V, 85 C).

| figure | limit | worst (corner) | status |
|---|---|---|---|
| input-referred noise, estimate | <= 30 e rms (stretch 20) | 21.7 e (ff_hot); 19.7 at tt | met; stretch missed |
| INL, 100 to 3000 e | <= 0.5 % (stretch 0.2) | 0.067 % (ff_hot) | met, stretch met |
| conversion gain | 90 to 150 uV/e | 108.4 (ss_hot) to 112.0 (tt) | met at all four corners |
| gain mismatch, sigma/mean, 10 fixed-seed samples | <= 1 % | 0.69 % (tt) | met |
| accumulator OTA phase margin, DM, worst configuration | >= 55 deg | 78.8 (ff_hot) | met |
| accumulator OTA phase margin, CM | >= 55 deg | 89.0 (ss_cold) | met |
| accumulator OTA phase margin, reset | >= 55 deg | 70.6 (ff_hot) | met |
| output OTA phase margin, DM / CM | >= 55 deg | 73.2 (ff_hot) / 89.5 (ss_cold) | met |
| wake-up: gain of a frame 5 us after PD release | within 1 % | 0.30 % (ss_hot) | met |
| bias start-up | <= 5 us | 1.21 us (ss_cold) | met |
| power-down current | <= 2 uA | 0.37 uA (ff_hot) | met |
| active power, tt | <= 0.55 mW | 0.145 mW | met |
| real-number model against transistors | within 2 % | - | not built yet (pending) |
| sequencer bench, reset test, flow | 0 failures, 0 X, 0 violations, slack >= 0 | - | not built yet (pending) |

The project's own rows in the same run: worst switch on-resistance 19.6 kOhm (<= 20, ss_cold),
clamp 7.2 kOhm (<= 10); leakage drift over a frame 0.32 mV (<= 1, ss_hot); OTA gain 68.5 dB
(>= 66, ss_hot); OTA with CMFB 39.7 uA (<= 60, ff_hot); a frame after 20 us of idle with CMFB #2's
node leaking, 0.03 % from the frame before (<= 1); accumulator steps against the droop law 2.1 %
(own bar 1 %, a listed miss, ff_hot). Gain fit over the six frames 108.8 to 111.7 uV/e, hold
ripple in the VALID window 40 uV peak-to-peak at most (ss_cold). Both planted faults (a Cs unit
count, a disabled start-up injector) were caught.

Every noise figure is an **estimate** (.noise on each phase with the CMS weights, plus kT/C):
ngspice's transient is noiseless and it has no periodic noise analysis.

## Operating conditions

- Supply 1.62 to 1.98 V, -40 to 85 C; gain and pedestal untrimmed.
- Host references: VCM = VDD/2, VRST = 1.3 V. VRST must stay at most VDD + 0.3 V while the supply
  ramps, or the reset pfet's junction forward-biases into its n-well. They see only gates,
  switches and capacitors.
- Sensor bias (bench model): HV = VRST + 18 V.
- Sequencer clock 16 MHz (1 us a sample). A frame takes 338 ticks and with START held high frames
  follow every 339 ticks (21.19 us). After PD release READY stays low and START is ignored for
  80 clocks (5 us). The channel output is valid while VALID is high (16 ticks, 4 ticks after FHLD
  rises).
- An event is weighted fully only inside the hit slot (ticks 178 to 193 of the frame). Charge that
  arrives during the after-samples gets a partial weight (it misses the samples taken before it);
  charge that arrives during the before-samples is counted by the later before-samples with the
  opposite sign, so its weight is smaller and can be negative. These weights follow from the
  frame; they were not simulated.

## Use

The project needs, on the machine: ngspice 45 (with XSPICE's d_cosim and ivlng for Icarus),
xschem, Icarus Verilog, Tcl, the sky130A kit under `$PDK_ROOT`, and **`signoff`**, the project's
sign-off command. `signoff` supplies the corners, models and cells to every bench and judges each
figure against the specification's locked limits; **only a last line `SIGNOFF PASS` is signed
off** (`SIGNOFF OPEN` means that all that fails is on the pending list).

    make channel CORNER=tt     # the whole channel on transistors with the sequencer in the loop; prints gain and INL
    make test                  # every configuration in signoff/ through `signoff run`, whole (what CI runs)

Also: `make netlist` (xschem leaves to SPICE), `make corners` (every bench at every corner),
`make mc` (the frame bench under fixed-seed mismatch). `make core`, `make model`,
`make spectrum` and `make sequencer` are not built yet and say so.

What is not met yet, and every part of the specification not built yet, is listed with its
figure and reason in [`signoff/pending`](signoff/pending); CI prints it.

## Files

| where | what |
|---|---|
| `xschem/` | the leaf cells: gf_pixel, gf_bias, gf_ota, gf_cmfb, gf_acc, gf_fa (schematic and symbol) |
| `spice/` | the levels above, hand-written: gf_core (accumulator, OTA #1, CMFB #1), gf_channel |
| `rtl/` | gf_seq, the frame sequencer, and its d_cosim wrapper |
| `bench/` | one ngspice deck a figure family; `fixture.spice` (channel, sequencer, loads), `sensor.spice`, `timing.spice` |
| `signoff/` | `channel.toml` (the configuration), the locked `channel.limits.toml`, `pending` |
| `tests/faults/` | planted design slips, each a patch that a sign-off fault entry applies to a copy |
| `scripts/` | `run_signoff.tcl`: runs `signoff run` on every configuration in signoff/ and ends with `N passed, N failed` (what `make test` calls) |
| `docs/` | `review.md` (design-review findings and the runs that show them), `design-notes.md` |
