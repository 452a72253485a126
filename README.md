# gayfeather-cms

gayfeather-cms is one channel of a hybrid soft X-ray imager, as SKY130 (sky130A, 1.8 V devices)
transistor-level IP. A bonded diode tier sits above it; the channel turns one pixel's sense node
into a differential voltage by switched-capacitor correlated multiple sampling (CMS): a clamp
capacitor stores the source-follower level at frame start, a charge-domain accumulator adds eight
samples after the hit and subtracts eight before it (each taken as the change from the clamp, so
the pedestal never accumulates), and a flip-around stage hands the ADC one differential value per
event. It has a power-down pin and a defined wake-up, so the host can gate idle columns. The
whole channel is one hard macro, 223.9 x 238.5 um, drawn in Magic and signed off extracted; it
ships as GDS and a LEF abstract (`make macro`), and its outline sets the pixel pitch.

## Block diagram

```
 HV (VRST + 18 V)
   |  sensor (bench model): linearly graded junction, 10.4 fF at 18 V; holes: SN rises
   SN (4 um bond pad, metal 5) ------------------+
        | gf_pixel                                |
 VRST --[reset pfet, RSTB; n-well on VRST]        |
        +--|source follower nfet|-- COL --[sink nfet, held VBN] -- 6 pF column band limit
                       COL --||Ccl 4 pF||-- X --[clamp TG, CLAMP]-- VCMI
 VCM --[gf_vcm: lvt nfets gated by VDD]-- VCMI (2 pF): no VCM on a p+ junction before VDD
   X --> gf_acc: PRST ties both plates of Cs (250 fF) to VCMI, then S1 samples X on Cs against
         VCMI, the VCMI side opening first (bottom plate); S2 floats Cs across the summing
         nodes, SGN swaps its plates (before: subtract, after: add) and chops OTA #1;
         Cf 300 fF a side, ARST resets it
         --> gf_ota #1 (folded cascode, 1.5 pF loads) + gf_cmfb #1      [= gf_core]
   ACCP/ACCN --> gf_fa: flip-around track-and-hold (Ch 500 fF a side), parked in PD
         --> gf_ota #2 + gf_cmfb #2 --> OUTP/OUTN, each into the ADC's 1 pF
   gf_bias (beta multiplier, start-up, PD) --> VBN VBP VCN VCP to all of the above
   gf_seq (SystemVerilog, 16 MHz) --> RSTB CLAMP ARST PRST S1 S2 SGN CA1 CA2 CB1 CB2 FTRK FHLD; READY VALID
   [all but gf_seq: one drawn macro, gf_channel; gf_seq is the column's own block]
```

Frame (21.19 us, one event): reset 2 us (S1 on: Cs emptied), clamp 1 us, release, 8 samples
before, hit slot, 8 samples after, output; 1 us a sample. The tick table, pins, operating
conditions and every figure over the corners are in the [datasheet](docs/datasheet.md).

![the macro as drawn: the pixel top left with its pad, gf_vcm and gf_bias over gf_out on the
right, gf_core along the bottom over the pin band, the supply rings down both sides](docs/gf_channel.png)

The macro as drawn, 223.9 x 238.5 um, every pin but the pad and the supplies on the bottom edge
(picture by `scripts/layout_png.py` from the GDS that `make macro` writes).

## Results

Figures from `signoff run` of every configuration on commit ff5917f (circuits and benches as
committed there), each of which ended SIGNOFF PASS: the channel's 39 rows, the drawn blocks'
and the macro's own. Every analog block runs **extracted** from its Magic layout (capacitance
only): a bench that instantiates the channel runs the whole macro extracted flat, and a bench that
instantiates one block (the noise, loop and switch benches) runs that block extracted. gf_seq runs
in Icarus inside every channel bench. Corners: tt (1.8 V, 25 C), ss_cold (1.62 V, -40 C), ss_hot
(1.62 V, 85 C), ff_hot (1.98 V, 85 C). The [datasheet](docs/datasheet.md) has every row with its
least, typical and greatest value, and [doc/design_review.rst](doc/design_review.rst) the review's
findings with the runs that cover them.

Every row of the table is taken on the **extracted macro** (or, for a bench that takes one block,
on that block extracted from the macro's own layout), except the model's and the sequencer's.

| figure | limit | worst (corner); range | status |
|---|---|---|---|
| input-referred noise, estimate | <= 30 e rms (stretch 20) | 20.7 e (ss_hot); 18.3 to 20.7 | met; stretch missed at ss_hot |
| INL, 100 to 3000 e | <= 0.5 % (stretch 0.2) | 0.020 % (ss_cold) | met, stretch met |
| conversion gain | 90 to 150 uV/e | 95.8 (ss_hot) to 99.1 (tt) | met at all four corners |
| gain mismatch, sigma/mean, 10 fixed-seed samples | <= 1 % | 0.23 % (tt) | met |
| accumulator OTA phase margin, DM, worst configuration | >= 55 deg | 83.4 (ss_cold) | met |
| accumulator OTA phase margin, CM | >= 55 deg | 89.4 (ss_cold) | met |
| accumulator OTA phase margin, reset | >= 55 deg | 75.8 (ss_cold) | met |
| output OTA phase margin, DM / CM | >= 55 deg | 78.6 / 89.6 (ss_cold) | met |
| wake-up: gain of a frame 5 us after PD release | within 1 % | 0.012 % (ss_cold) | met |
| bias start-up | <= 5 us | 1.22 us (ss_cold) | met |
| power-down current | <= 2 uA | 0.49 uA (ff_hot) | met |
| active power, tt | <= 0.55 mW | 0.146 mW | met |
| real-number model against transistors, conversion gain | within 2 % | 0.91 % (ff_hot); 0.05 to 0.91 | met |
| sequencer's self-checking bench around the model | 0 failures | 0 | met |
| Icarus reset test, outputs unknown after reset | 0 | 0 | met |
| sequencer through OpenROAD (sky130hd): routing violations | 0 | 0 | met |
| setup / hold slack, slow and fast, 5 % derate | >= 0 ns | 2.37 / 0.10 ns | met |
| coupling from a 3000 e neighbour into this pixel's X (pair extracted) | <= 3 e (own, the specification's later work) | 0.024 e (ss_hot) | met |
| coupling from the neighbouring macro, stepped as in an array (both extracted) | <= 3 e (own) | 4.9e-5 e (ff_hot) | met |

The project's own rows in the same runs: accumulator steps against the droop law 0.61 to 0.69 %
(<= 1 %); outputs between each PD release and the next FTRK at most 10.3 mV apart (<= 50 mV,
ff_hot); SN's whole capacitance on the pixel alone 8.09 fF (<= 8.2, ss_cold); peak current from
VRST or VCM while VDD and the references come up in either order 5.9 uA (<= 10); a 2000 e frame
after PD cut the frame before it at tick 250, 0.49 % from a settled frame (<= 1, ff_hot); a frame
after 10 us of idle with CMFB #2's node leaking 2 nA, 0.042 % (<= 1, ss_cold); a START pulsed for
one clock 5.00 us after PD falls starts its frame at every corner; worst switch on-resistance 19.7
kOhm (<= 20, ss_cold), gf_acc's Cs path 16.5 kOhm and its plate-reset TGs 13.7 kOhm (<= 20), clamp
7.3 kOhm (<= 10); leakage drift over a frame 0.32 mV (<= 1); OTA gain over +-0.3 V differential
67.3 dB (>= 66, ss_hot); gf_core's supply 40.0 uA (<= 60, ff_hot); the model's own gain 98.3 uV/e
at tt (90 to 150); gf_seq's registers unknown after reset 0. Each block alone, and the macro with
its stepped neighbour, ends with zero DRC errors (KLayout deck and Magic) and an LVS match, with
one row on it: gf_fa's Ch path 16.4 kOhm (<= 20), gf_bias's start-up 1.22 us (<= 5, its currents
within 0.7 % of the schematic's), gf_vcm's VCM path 0.80 kOhm (<= 1), gf_out's OTA #2 margin 78.6
deg (>= 55), the macro's gain 99.1 uV/e at tt (90 to 150), and its LEF through signoff's `lef`
check. Planted faults, each caught: Ccl drawn with one unit of four, in the pixel's schematic and
layout alike (the model's gain row); the start-up injector's switch tied off in the bias's
schematic and layout alike (the start-up row); a Cs unit count that the layout does not share, the
summing-node pair crossed at gf_core's assembly, and OTA #2's two bias lines swapped at the macro's
assembly (each by LVS); the neighbour's COL led up beside this pixel's pad (the pair's row, 119 to
131 e); in gf_seq, S2 rising on the edge where S1 falls and one flip-flop left out of reset.

The whole macro extracted costs about what the partly drawn channel did: one `frame` at tt took
204 s beside five other runs. The `.ci/run` on a clean clone of 0843706 (these circuits and
benches) ended `12 passed, 0 failed`, every configuration SIGNOFF PASS, in 44 min wall and 327
CPU-minutes on 8 cores: over the CI's aim of 30 minutes and 200 CPU-minutes, as it was before the
macro (41 to 50 min, 295 to 355 CPU-min; `ci_time` on the pending list).

The dark-frame pedestal is -21 to -33 mV (frame bench), from -2 mV before the plate reset: the
reset TGs' charge reaches X at every S1 and ramps it, which the CMS weights do not cancel. It is
untrimmed and leaves the 3000 e swing inside the output range (design notes, 45).

Mismatch beyond the gain row (`make mc`) and the supply, temperature and passive crossings
(`make crossings`) are in [`docs/mismatch.md`](docs/mismatch.md) and
[`docs/crossings.md`](docs/crossings.md), outside CI, both run on the drawn macro (crossings on
ff5917f, mismatch on b5f395c with the same circuits), every figure with a row met: under 10
mismatch samples at tt the worst INL is 0.034 %, the worst pedestal -32.9 mV, the worst step error
0.75 %, the outputs after a wake 12.2 mV apart and a frame after a mid-frame cut 0.56 % from a
settled one. `make corners` was not run on its own: its benches and corners are the channel
configuration's, whose run above covers them.

Every noise figure is an **estimate** (.noise on each phase with the CMS weights, plus kT/C):
ngspice's transient is noiseless and it has no periodic noise analysis.

## Operating conditions

- Supply 1.62 to 1.98 V, -40 to 85 C; gain and pedestal untrimmed.
- Host references: VCM = VDD/2, VRST = 1.3 V, each from a buffer with up to 200 Ohm of source
  resistance (the benches use 200 Ohm); VDD, VRST and VCM may come up in any order. They see only
  gates, switches and capacitors.
- Sensor bias (bench model): HV = VRST + 18 V.
- Sequencer clock 16 MHz (1 us a sample). A frame takes 338 ticks and with START held high frames
  follow every 339 ticks (21.19 us). After PD falls READY rises within 5.0 us (on the 79th clock
  edge, synchroniser included); a START pulsed for one clock then starts a frame. The output is
  valid while VALID is high (16 ticks, 4 ticks after FHLD rises).
- An event is weighted fully only inside the hit slot and the ticks around it that no sample
  sees (ticks 169 to 197 within 1 %); elsewhere it gets a partial weight, from -0.43 just after the
  clamp opens to 0 after the last sample: the datasheet's table and curve, from the model.

## Use

The project needs, on the machine: ngspice 45 (with XSPICE's d_cosim and ivlng for Icarus),
xschem, Icarus Verilog 13, Magic, netgen, KLayout, OpenROAD-flow-scripts under `$FLOW_HOME` (with
Yosys and OpenROAD), Tcl, the sky130A kit under `$PDK_ROOT`, gnuplot for the plots (Debian's
`gnuplot-nox`, which `make` installs where it is missing), and
**`signoff`**, the project's sign-off command. `signoff` supplies the corners, models and cells
(extracted where drawn) to every bench, runs DRC, LVS and extraction of the drawn cells, and
judges each figure against the specification's locked limits; **only a last line `SIGNOFF PASS`
is signed off** (`SIGNOFF OPEN` means that all that fails is on the pending list).

    make channel CORNER=tt     # the whole channel on transistors with the sequencer in the loop; prints gain and INL
    make test                  # every configuration in signoff/ through `signoff run`, whole, side by side (what CI runs)
    make macro                 # the macro's GDS and LEF under build/macro, and docs/gf_channel.png

Also: `make netlist` (xschem leaves to SPICE), `make layout` (the Magic Tcl scripts), `make core`
(each drawn cell's sign-off, then the noise, loop and step benches on the extracted core at
`CORNER`, and the picture above), `make pixel` (the pixel's and the pair's sign-off, the pair's
transient frame at tt, and the pair's picture), `make corners` (every bench at every corner), `make mc` (the
benches that matching moves, 10 fixed-seed samples at tt: `docs/mismatch.md`), `make crossings`
(each block's shortest bench at the supply, temperature and passive crossings:
`docs/crossings.md`).

    make model CORNER=tt       # block runs give the real-number model's parameters; prints each with its run, then model against transistors
    make spectrum EVENTS=5000  # Mn K-alpha and K-beta through the model at CORNER: peak, FWHM and its parts, docs/spectrum.png
    make sequencer             # gf_seq's self-checking bench, the Icarus reset test, and the OpenROAD flow with its slacks

`make weights` gives an event's weight by its arrival tick (`docs/weights.png`); `make datasheet
RUN="..."` remakes the datasheet's tables and curves from the last `make test`.

What is not met yet, and every part of the specification not built yet, is listed with its
figure and reason in [`signoff/pending`](signoff/pending); CI prints it.

## Files

| where | what |
|---|---|
| `xschem/` | the leaf cells: gf_pixel, gf_bias, gf_vcm, gf_ota, gf_cmfb, gf_acc, gf_fa (schematic and symbol) |
| `spice/` | the levels above, hand-written: gf_core (accumulator, OTA #1, CMFB #1), gf_out (flip-around, OTA #2, CMFB #2), gf_channel, gf_channel_pair, gf_pixel_pair |
| `layout/` | one Magic Tcl script a cell: the leaves (gf_pixel, gf_bias, gf_vcm, gf_ota, gf_cmfb, gf_acc, gf_fa), the assemblies (gf_core, gf_out, gf_channel, each drawing its blocks in its own session), the pairs (`gf_pixel_pair.tcl`, `gf_channel_pair.tcl`) and `wires.tcl`, the assemblies' shapes and vias |
| `rtl/` | gf_seq, the frame sequencer, and its d_cosim wrapper |
| `model/` | `gf_channel_model.sv`, the real-number model; `tb_model.sv`, gf_seq driving it; the block decks whose runs give its parameters (`pixel`, `acc`, `fa`) |
| `tb/` | gf_seq's self-checking bench around the model, and its Icarus reset test |
| `flow/` | gf_seq through OpenROAD-flow-scripts (sky130hd): `run.tcl`, the design's `config.mk`, SDC and per-corner timing session |
| `bench/` | one ngspice deck a figure family; `fixture.spice`, `seq.spice`, `sensor.spice`, `timing.spice`, `bias.spice` (bench bias for the drawn cells' own configurations) |
| `signoff/` | `channel.toml` (the whole channel, kind models), one kind-analog configuration a drawn cell or assembly (`gf_channel.toml` with the stepped pair of macros), one for the pixel pair, the locked `channel.limits.toml`, `pending` |
| `sweeps/` | `crossings.toml` (the passive-against-transistor corners) and `pair_frame.toml` (the pair's transient frame), kept outside `signoff/` (CI runs every configuration there) |
| `tests/faults/` | planted design slips, each a patch that a sign-off fault entry applies to a copy |
| `tests/cases/` | inputs the project writes: the model's first parameter file (tt) and the gain run's events |
| `scripts/` | `run_signoff.tcl` (what `make test` calls; ends with `N passed, N failed`), `model.tcl` (the model's command bench), `model_run.tcl`, `spectrum.tcl`, `weights.tcl`, `seq_bench.tcl`, `seq_reset.tcl`, `crossings.tcl`, `mismatch.tcl`, `datasheet.tcl` and `plots.tcl` with their gnuplot scripts, `layout_png.py`, `macro.tcl` (the macro's GDS and LEF) |
| `docs/` | `datasheet.md`, `design-notes.md`, `crossings.md` and `mismatch.md` (generated), the plots (`transfer`, `noise`, `wakeup`, `spectrum`, `weights`) and layouts (`gf_channel`, `gf_core`, `gf_pixel_pair`) |
| `doc/` | `design_review.rst`: each design-review finding, its severity, its fix and the run that covers it |
