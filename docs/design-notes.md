# gayfeather-cms: design notes

Each design failure met while building, with its cause and its fix. Newest last.

## Bias (gf_bias)
1. **Narrow replicas mis-biased the cascodes.** Single narrow devices (an nfet W = 0.5 um, a pfet
   W = 1 um) used as quarter-current replicas for VCN and VCP were off by up to 0.2 V (narrow-width
   threshold shift), and a W = 0.5 quarter-current sink carried far less than a quarter of the
   unit. Fix: four full-size unit devices in series, which run at a quarter of the current at the
   same current density and track the mirror within about 10 mV over corners.
2. **PMOS mirror in triode at ss_cold.** A W = 4, L = 0.5 PMOS cascode replica at a quarter of the
   current underestimated VSG by about 0.15 V, leaving the PMOS mirror at |Vds| = 0.05 V at ss,
   1.62 V, -40 C. Fix: the same series stack of units as in note 1.
3. **Slow start-up at ss_cold.** After PD release the start-up took 1.45 us because its injector
   (0.42/1 with a 0.42/0.5 PD switch) lifted VBN slowly. Fix: both widened to 1/0.5; 1.22 us.
4. **Source and drain resistances broke `.noise`'s operating point.** The kit symbol's default
   `nrd = nrs = 0.29/W` gives the BSIM4 instances drain and source resistances that the model
   resets to 1e3 S ("conductance reset" warnings), which the operating point inside `.noise`
   could not solve with the rest of the channel (it fell back to a transient operating point in
   another state, and the SN-to-X gain read 25 % low). Fix: `nrd = nrs = 0` in gf_bias, as in the
   pixel, accumulator and flip-around (the extracted netlist will carry the real diffusion).

## Switched-capacitor cells (gf_pixel, gf_acc, gf_fa)
5. **Charge injection on the floating Cs plates (open).** The floating Cs plates jump about
   -55 mV when S1 opens and -80 mV when S2 opens; the charge drifts the summing nodes' common
   mode by about 6 mV a frame at ss_cold, and with an ideal amplifier the per-sample gain varied
   by about 0.5 % there. It is linear (the same gain at 10, 20 and 40 mV steps), and the part that
   is the same in every sample cancels in before-minus-after. Lining up the nfet and pfet gate
   edges did not help. Next to try: dummy switches, or smaller switches.

## Amplifiers (gf_ota, gf_cmfb)
6. **A size with no model bin stopped the simulation.** nfet_01v8 W = 4, nf = 2, L = 1 ends in a
    fatal "Dsub negative", and nfet_01v8_lvt of the same size in "Pclm". Fix: the bias-contract
    devices are nf = 1 unit cells, repeated.
7. **Phase margin lost to the switches in the loop.** With ideal switches the first cut had
    about 68 deg; with the chopper and ARST switches (7.2 kOhm at ss_cold) in series with OTA #1's
    input capacitance it fell to 18 to 45 deg (crossover ~150 MHz). Fix: a 750 fF MIM load on
    each output and the input pair's W from 20 to 10 um; the reset loop is now at least 70.6 deg
    (ff_hot). The reset margin needs gf_acc's chopper and ARST switches at or under about
    7.2 kOhm at ss_cold (at 14.4 kOhm the reset loop read 46 deg at ff_hot).
8. **DC gain too close to 66 dB at ss_hot.** 66.9 dB with 10 uA cascode branches. Fix: 5 uA
    branches; now at least 68.5 dB over +-0.3 V differential (+-0.15 V a side). Over +-0.3 V a
    side it falls to 59.8 dB at ss_hot (the PMOS cascode's headroom).
9. **Slow CMFB convergence.** With Cr = Cc the output common mode's error after 2 us of 4 MHz
    refresh was 0.78 % of its start, close to the 1 % target. Fix: Cr = 1.25 Cc, now 0.33 %.

## Sequencer in the loop (d_cosim)
10. **The sequencer ran at twice the clock rate.** The ADC bridge into d_cosim had
   `in_low = 0.3 vdd`, `in_high = 0.7 vdd`: between them the bridge outputs X, and in Verilog
   both 0 -> X and X -> 1 are positive edges, so every clock rise clocked the FSM twice (frames
   of half length; READY 2.5 us after PD release instead of 5.1 us). Fix: `in_low = in_high =
   vdd/2`. Seen in a digital-only run of the fixture, by the edges' times against the tick table.

## Benches
11. **Leakage read too high in the switch bench.** ngspice's default gmin (1e-12 S across each
   junction) put about 1 pA on every node and hid the real cold leakage. Fix: `.option
   gmin=1e-15` in bench/switch.spice.
12. **acc_steps error was numerical.** At reltol 1e-4 the tolerance on a 0.9 V node is 90 uV, about
   0.5 % of a 20 mV step; the bench printed 1.7 % that was noise. Fix: `.option reltol=1e-5` in
   that deck.
13. **The noise bench's operating points.** Besides note 4: a single copy of the whole channel with
   static phases left floating nodes (the CMFB refresh capacitors' plates with both refresh phases
   off, the summing nodes in transfer, the flip-around's inputs in hold) that `.noise` could not
   solve. Fix: one copy of only the blocks each phase involves, the refresh capacitors held in
   their first phase, bench-only DC paths (1 GOhm; 100 MOhm across Cf in transfer), and
   `gmin = 1e-11`; each is stated in the deck with its effect on the estimate.

## The whole channel
14. **INL 0.9 % from a frame-to-frame pedestal: the pixel's sink on the shared VBN.** The first
    whole-channel run (`signoff sim signoff/channel.toml channel --corner tt`) gave INL 0.89 %
    (bar 0.5 %). Reading the accumulator after each before-sample showed an X offset of -0.7 to
    +0.4 mV that decayed with the droop law, different in each frame and repeating every fourth
    frame (the 4-tick refresh clock against the 339-tick frame); a rerun at reltol 1e-5 gave the
    same values, so it was no solver error. Cause: CMFB #1's refresh capacitors are charged
    between VCM and VBN, and each refresh kicks VBN, which the pixel's column sink shares; COL
    moved after the clamp instant by an amount set by the refresh phase. Fix: the sink's gate
    samples VBN while RSTB = 0 and holds it on 0.5 pF from RSTB's rise, one clamp slot before the
    clamp instant (gf_pixel: MSH, CSH). INL at tt went to 0.013 %. The same hold keeps VBN's noise
    out of COL: in the noise estimate the front-end line fell from 44 e to 23 e.
15. **The noise estimate counted its own DC-path resistors.** A 100 GOhm resistor holding SN at
    VRST for the operating point adds 4kT/R into SN's 12 fF, which rises at low frequency and is
    weighted by the CMS filter like real noise. Fix: every bench-only DC path is noiseless
    (`noisy=0`). Also: at ss_hot and ff_hot the operating point inside `.noise` failed again and
    fell back to a transient one (the bench's own gain check read 95 %); X and SN each got a
    10 GOhm noiseless path to their reference, and the gain is read at 51 kHz, above that
    resistor's 1.3 kHz corner on SN.
16. **Noise: attempts on the front-end line (23 to 26 e of the total).** With the sink's bias held
    (note 14), the estimate is 26.6 e at tt and 29.7 e at ss_hot (bar 30, stretch 20). Tried on a
    copy of the ff_hot noise run (plain ngspice on its run folder): a sink of 8/2 in place of 4/1
    (same W/L, four times the gate area against its 1/f) moved the front-end line from 25.8 e to
    25.0 e; a source follower of 2/1 in place of 1.2/0.8 made it worse (28.2 e: C_SN grew, the
    gain fell 10 %). Neither was kept. The remaining line is mostly the follower's and the sink's
    thermal noise over the column's wide band (about 12 e by hand) and the follower's 1/f.
    Kept: a column band limit, 3 pF of MIM from COL to VSS in gf_pixel (COL otherwise sees only
    Ccl in series with Cs, ~0.3 pF, a ~40 MHz band). On the same ff_hot copy 1 pF gave 18.3 e and
    3 pF 15.4 e for the front-end line; through signoff sim noise at ss_hot the total went from
    29.7 e to 21.2 e, and signoff sim frame at ss_cold still gives 110.5 uV/e.
    A further try for the stretch bar, not kept: OTA output loads of 1.2 pF in place of 749 fF
    (gf_ota's CLP, CLN) took OTA #1's line from 12.1 e to 10.9 e and the total at ss_hot from
    21.2 e to 20.5 e, still over 20 e, for slower transfers (signoff sim noise ss_hot and
    loop_acc ff_hot, ss_cold on a copy); the stretch row stays on the pending list.


## Corners, mismatch and the drawn core (second issue)
17. **A frame after a mid-frame power-down carried the old frame's charge.** PD at tick 250 left
    the charge of an after-sample on the floating Cs, and no phase emptied it before the next
    frame's first S1 (architecture 2 asks for it in the reset). Fix: gf_seq holds S1 high through
    each frame's reset slot, with X clamped to VCM, so Cs is emptied whatever came before.
    Own row `pd_midframe` (now on the `wakeup` bench): 0.20 % at tt on the first version of the
    bench (`signoff sim signoff/channel.toml power --corner tt`, schematic leaves).
18. **VRST before VDD forward-biased the reset pfet's junction (6 mA).** Its n-well was on VDD.
    Fix: the reset pfet in an n-well of its own on VRST (no junction of it sees another supply).
    VCM before VDD would do the same to every lvt TG's p+ on VCM: gf_channel now reaches VCM
    through four lvt nfets gated by VDD (gf_vcm) with 2 pF of its own MIM behind them, so VCM
    meets no p+ until VDD is up. Own row `ref_current` (`wakeup` bench): 7.9 uA peak at tt on the
    first version of the bench, the displacement current of the macro's capacitors on VCM when the
    references fell in 1 us; the bench now ramps everything in 4 us.
19. **READY came 5.1 us after PD fell.** Fix: WAKE_TICKS 80 to 77; READY now rises on the 79th
    clock edge (at most 4.94 us), so a START pulsed for one clock at +5.00 us is taken (`wakeup`
    bench, own row `wakeup_start`).
20. **The noise bench's own operating point.** With the bottom-plate delay in gf_acc and the
    VRST well in the pixel, `.noise` could no longer solve its operating point at ngspice's
    gmin of 1e-11, and fell back to a transient one in which the pixel's held sink bias never
    charged (the sink off, SN-to-X gain 0.02 uV/e; the bench's own gain check read 99.8 %). A
    plain `op` of the same deck converged, `.noise`'s did not. Fix: gmin 1e-10, 100 MOhm
    summing-node paths in every copy whose OTA is not in reset, the measuring copies' open OTAs
    loaded by 1 MOhm, and SN and X held by 1 GOhm instead of 10 GOhm (the gain read at 201 kHz,
    above that corner). Newton then converges at all four corners without the transient
    fallback (a copy of each corner's deck, op and a 11-point .noise).
21. **Layout rules that set the core's floorplan.** gf_core's first wiring put metal3 and via2
    within 1.34 um of CMFB #1's MIMs (capm.11, capm.2b_a) and shorted CA1 and CA2 to its refresh
    capacitors' metal3 through via2s on its bottom pins (LVS). Fix: the CMFB's bottom pins leave
    on metal2, L1N runs over the CMFB, and the CMFB sits 1 um lower. Moving it left its VDD strap
    at the old height (LVS: the CMFB's n-well on a net of its own); the strap now follows the
    CMFB's origin.
22. **The bottom-plate delay doubled once drawn.** Wiring added 7 to 14 fF on the delay chain:
    the X side opened 18.3 ns after the VCM side at ss_cold (10.3 ns on the schematic) and
    closed 1.02 ns late. Fix: L 3 to 2.5 um in the delay inverters, wider NOR pull-downs; drawn:
    6.8 to 14.5 ns to open, at most 0.79 ns to close (gf_acc's scratch bench, four corners).
    Also in gf_acc: pa coupled 7.0 fF to SUMP against 5.5 fF to SUMN (the order of the lines at
    the axis); reordered, 5.74 / 5.52 fF.
23. **gf_cmfb: contacts and clock coupling.** Neighbouring guard rings 30 nm apart with
    contact grids that did not line up (licon.1 to licon.3): side contacts off, gaps filled
    with tap. The clock inverters' outputs ran beside the VCMFB lines (1.8 fF from C1B); moved
    to the inner side, 0.59 fF.
24. **gf_ota's own bench settled on a false point.** An unclamped high-gain common-mode source
    let the DC sweep settle with VCMFB at kilovolts (7 dB of gain). Fix: the bench loop refers
    to VBN, gain 1e3, clamped to the rails.
25. **acc_steps: what the miss is not (design review R11).** Each step's ratio to the droop law
    rises through the before-samples (1.002 to 1.011) and again through the after-samples (0.980
    to 0.990), with a 3 % drop where SGN swaps: as if each cycle added about 0.13 % of the
    accumulated output back to it, with a sign that follows SGN. Runs on copies of the tt deck,
    one change each: CMFB #1 replaced by an ideal continuous one, 2.02 % (2.01 % as built); the
    summing nodes' common mode held to VCM by an ideal servo, 1.98 %; S1's plates opened in
    order (the bottom-plate delay, now in the cell), 2.01 % (1.92 % before). So neither CMFB #1
    nor the OTA's input common mode nor S1's injection is the cause; OTA #1's gain over swing was
    ruled out by the second review. On the extracted core it is 1.04 to 1.08 % at every corner
    (`signoff sim signoff/channel.toml acc_steps`, all four corners), so the plates' and summing
    nodes' parasitics shape it. Not fixed; a listed miss of the project's own 1 % bar (the
    channel's gain and INL rows are met).
26. **INL 0.73 % once the core was extracted.** The first extracted `channel` run gave INL 0.73 %
    at tt and 0.87 % at ff_hot (the schematic channel, run the same day: 0.093 %), and the
    `wakeup` bench read its wake frames 1.6 % off: the pedestal moved by 1 to 2 mV from frame to
    frame. CMFB #1's and #2's refresh ran on a free-running 4-tick phase, and a frame is 339
    ticks, so each frame saw its reset, release and hold edges land on a different refresh edge;
    on the extracted core, where the clock lines couple unequally into the two halves, that moved
    the pedestal. Fix: inside a frame gf_seq locks the refresh phase to the frame's tick (phase 1
    at t = 1 mod 4, phase 2 at t = 3 mod 4; outside frames it still free-runs). Extracted, tt:
    INL 0.0045 %, wake-up gain error 0.006 %, idle 0.025 % (`signoff sim signoff/channel.toml
    channel wakeup --corner tt`). An Icarus run of gf_seq over three frames and an idle counted
    no tick in which both phases of a pair were high or followed each other without a low tick.
27. **Noise, attempt 3: capacitance, not current (R9, R10, R14).** Three changes, currents held:
    OTA #1's line referred as the charge that stays on Cf (the summing nodes' differential noise at
    each transfer's end, chopped), with its noise at the flip-around's sampling instant a line of
    its own; the column band limit from 3 to 6 pF (gf_pixel); gf_ota's output loads from 0.75 to
    1.5 pF. Cs and Ccl unchanged (R9). On the extracted core, front end as schematic: 16.1 e (tt),
    16.1 e (ss_cold), 18.2 e (ss_hot), 17.5 e (ff_hot); front end 11.3 to 13.3 e, OTA #1 6.5 to
    9.5 e, Cs kT/C 6.3 to 8.7 e (CI run, README). The stretch bar of 20 e is met at every corner;
    the design aim of 18 e is met except at ss_hot (18.2 e). Every phase margin stays at or
    above 75.9 deg (reset loop, ss_cold) with the heavier loads.

## Closing the second issue: acc_steps and CI time
28. **acc_steps, first cause: S2's channel charge.** Runs on copies of the tt deck with the
    schematic core (`signoff sim signoff/channel.toml acc_steps --schematic`) read each node
    twice, with and without the 20 mV X step. Their difference at S2's opening: the summing
    nodes and Cs's plates jump together, the summing-node difference by +0.30 mV, and OTA #1's
    output moves by 0.42 mV, 2 % of a step. The S2 TGs (n 1/0.15, p 2/0.35) held 4.7 times more
    channel charge in the pfet than in the nfet; the net charge lands on both summing nodes at
    once, and OTA #1 turns part of it into a differential error that grows with its own output
    level (the step's ratio to the law moved 7 % per volt of OTA #1's output, its sign with
    SGN). Fix: S2's pfets 0.42/0.35, the nfets' gate area, so the two charges cancel. Schematic:
    2.20 to 0.16 % at tt, at most 0.49 % at the four corners (copies of each corner's deck); the
    Cs-path Ron stays 16.4 kOhm at ss_cold, set by S1. Extracted (`signoff run
    signoff/gf_core.toml`): 0.88 to 1.10 %, where it was 1.04 to 1.08 %.
29. **acc_steps, second cause (open): OTA #1's input common mode floats.** On the extracted core
    the same two-pass reading shows the charge that X gives up to Cs at each S1 falling from
    6.91 % of X to 6.58 % over the 16 samples, while Cs arrives at each S1 holding no difference
    to speak of (under 40 uV) but a common mode that the step has moved by 0.35 mV at the first
    sample and 3.8 mV at the last. Sampling X against VCM puts common-mode charge on the summing
    nodes through plate A's parasitics at every transfer; nothing sets their common mode within
    a frame, so it builds up, and plate A hands part of it back to X at the next S1. An ideal
    servo on the summing nodes' common mode (a copy of the extracted tt deck) holds the share
    at 6.92 to 6.96 % and takes acc_steps at tt from 0.88 to 0.58 %. Emptying Cs after each transfer
    with an ideal switch did not (0.88 %): the common mode, not the difference, carries it.
    Attempt on a copy of the extracted deck: S1's X side closing late as well as opening late
    (the NOR's inputs both on the delayed S1), so plate B reaches VCM first: 0.84 %, next to no change,
    since plate A floats until X arrives and keeps its charge whatever plate B does. What does
    work, on the same copy: plate A held to VCM by an ideal switch for the first 4 ns of each
    S1, X's side closing late: the share stays at 6.94 % and acc_steps reads 0.39 %. The cell
    change it asks for (a switch from plate A to VCM or plate B, on from S1's rise to the end of
    the first delay stage; X's side on the second stage, so the two never overlap while X floats)
    needs two more gates in gf_acc's driver row, which widens the cell and moves every pin that
    gf_core's routes reach, so it waits for the next layout revision. The row stays a listed miss; the channel's gain and INL
    rows are met.
30. **CI time.** Each ngspice run of a long deck spent a quarter of its time on the analog clock
    pulse: four breakpoints a tick, each cutting the time step (an extracted `frame` at tt: 87094
    time points). The bench clock is now a sine that the bridge reads at mid-rail: 75308 time
    points, 238 s to 180 s for the same deck with one thread, gain the same to 0.001 uV/e and
    pedestal to 4 uV. Tried and dropped: the clock inside the Verilog wrapper (Icarus rejects the
    time reversal of ngspice's rejected steps: "time reversal in Icarus Shim VPI" in the channel
    and wakeup decks), a digital NOR ring (no operating point), and KLU (11 % faster, but no
    `.noise`, and acc_steps at ff_hot read 2.86 % against 0.12 % with the default solver). The
    noise bench now takes its PSDs at 100 points a decade and interpolates them onto the 5 kHz
    grid for the weights: 16.126 e at tt against 16.127 e from the 20000-point sweeps, 80 s
    against about 4 min alone. The wake-up deck's idle is 10 us at 2 nA (the charge of 20 us at 1 nA).
    The channel, frame, power-down and wake-up decks now run at signoff's reltol of 1e-4, not
    1e-5 (one-thread copies of the extracted decks): channel at tt 528 to 318 s, gain 112.336 to
    112.322 uV/e, INL 0.0141 to 0.0139 %, pedestal 2.027 to 2.047 mV; frame at ss_cold and ff_hot
    within 0.02 % in gain and 80 uV in pedestal. The 1e-5 dates from the first channel runs, when
    floating-node charge moved by mV a frame; that no longer shows. acc_steps keeps 1e-5.

## The model and the sequencer's own checks
31. **The model's accumulator pedestal read 9.4 mV against the frame's 2.0.** The accumulator
    block (model/acc.spice) first left S1 off through its reset, so Cs came into the first sample
    with the charge of the operating point, where its plates float. The frame empties Cs in its
    reset slot (S1 on with the clamp). Fix: S1 on from 1 to 2 us in the block as well: 2.8 mV
    (tt, `make model`); gain and droop moved by 0.01 % (step gain 1.76759 to 1.76781).
32. **The column settles in 83 ns, not a few.** The 6 pF column band limit (note 27) over the
    follower's gm gives one time constant of 83 ns at tt (pixel block, X to 63 %), and SN itself
    rises a further third as the follower's gate charge is bootstrapped. A charge that lands
    20 ns before a block's first S1 is not settled: the accumulator block puts it 1 us ahead,
    and the model carries the time constant, so an event close to an S1 edge gets its partial
    weight.
33. **Model against transistors: which droop.** With k from the static share Cs / (Ccl + Cs + Cx)
    (S1 on against S1 off, 0.0700 at tt) the model read 1.4 % under the transistor frame; the
    droop that X shows over the 16 real samples is 0.0678, since Cs is not quite empty at each S1
    (notes 28, 29). The model takes k from X's decay in the accumulator block and
    r_on = (1 - k) r_off from the same run: 0.45 % at tt (CI run of aace156).
34. **Icarus traps met by the model and the sequencer's benches.** `$isunknown` of a
    concatenation returns 1 for known bits (test the reduction XOR against X instead); a
    declaration initialiser (`logic pd = 1'b1`) makes no event at time 0, so gf_seq's
    asynchronous reset waited for the first clock edge and hid a register missing from reset
    (assign PD in an initial block); `/usr/bin/iverilog` is Icarus 12, without `break`
    (`scripts/model_run.tcl` refuses it); the model stops on overlapping phases, which turned a
    planted overlap into a crash rather than a count (the self-checking bench feeds the model
    1 ps late and holds it in PD on a bad phase, and counts it). 5000 frames of one channel took
    24 s, gf_seq alone about 4.5 s a thousand frames: the spectrum runs eight models on one
    sequencer, 3.5 s.
35. **The flow mapped gf_seq for 62.5 ps.** The stock flow hands synthesis the SDC's period as
    picoseconds, so ABC aimed at 62.5 ps. Fix: `ABC_CLOCK_PERIOD_IN_PS = 62500` (and area
    mapping) in flow/gf_seq/config.mk. Also met: PD and rst_n with only a `set_max_delay` left
    `check_setup` complaining of inputs without delay (a zero input delay now starts the 10 ns
    bound, hold false), and the detailed router leaves its report empty at zero violations
    (flow/run.tcl checks the count against the router's log instead).
36. **CI took 43 minutes with five planted faults.** signoff runs the faults after the rows, and
    with five of them each fault's corners ran one after another (with two, in parallel): the
    model's fault, a full model bench at 5.5 min a corner, took 22 min alone, and the Ccl fault on
    the transistor frame's gain row 11 (CI run of f615667: 43 min wall, 189.8 CPU-min, green).
    Fix: the model's gain row reads its own short bench (`model_gain`: the pixel, capacitor,
    accumulator and flip-around blocks and the model, about 65 s at tt, no noise run and no
    transistor frame), and the Ccl slip is planted once, on that row; the transistor gain row's
    catch of it stands in the earlier CI runs (54.6 to 56.6 uV/e). The noise bench no longer
    gives the model its Cs and Cf: a capacitor block does (model/caps.spice, the same 302.9 and
    324.5 fF at tt).

## Plate reset, the drawn pixel and the pair
37. **acc_steps: plate A reset by a tick of its own (design review R18).** The cause found in note
    29 needed plate A at VCM when it meets X. A window inside the bottom-plate delay would have
    been a few gate delays, too short for Ron (Cs + Cp) of 2 to 5 ns. gf_seq now gives PRST at
    tick 0 of every sample, a tick with both low, then S1 at ticks 2 to 6 (X keeps five ticks);
    PRST closes two TGs, plate A and plate B to VCM, sized as the S2 TGs so that their channel
    charges about cancel. On the schematic core at tt acc_steps went from 0.16 to 0.12 %
    (`signoff sim signoff/channel.toml acc_steps --corner tt --schematic`). The noise bench adds
    the reset's kT/Cs as a line: k sqrt(kT/Cs) on X at each S1, carried by every later sample,
    1.70 e at tt on the schematic (`signoff sim ... noise --corner tt --schematic`).
38. **The SN pad is 4 um, not 5.** The first drawn pixel, with a 5 um pad and its via stack
    beside it, put 2.23 fF on SN (8.30 fF extracted against 6.07 fF schematic at tt, pixel bench
    with COL held, every capacitance counted whole), over the 2 fF budget. Scratch extractions
    of the same cell gave 2.15 fF at a 5 um pad, 2.04 fF at 4.5 um and 1.92 fF at 4 um, with the
    metal-5 tab to the via stack cut from 2.2 to 1.3 um. Of the rest, 0.32 fF is the reset pfet's
    drain and 0.39 fF the follower's gate contact, which any layout has. The pad is now 4 x 4 um
    of metal 5 with a 3 x 3 um opening, the smallest that a fine-pitch hybrid bond takes (the
    kit's rules alone allow 2 um), over bare substrate.
39. **gf_acc's switch bench measured S1 alone.** Its worst-of comparisons were written
    `let r = a * (a >= b) + b * (a < b)`, and ngspice's control language takes `<` and `>` in a
    `let` line as redirection: the line did nothing, with no message, and `ron_cs_kohm` was S1A's
    alone (16.5 kOhm at ss_cold, which note 28 took as set by S1). Written with `ge` and `lt`,
    the Cs path reads 58.7 kOhm at ss_cold, set by the S2 TGs, whose pfets note 28 cut to
    0.42/0.35 for charge balance; the own rows `switch_ron_acc` and `acc_switch_alone` (20 kOhm,
    architecture 4.7) miss there. bench/switch.spice had the same two lines. `if a > b` is read
    as a comparison; only `let` is hit.
40. **The outputs after a wake held the last event, not the parked level.** With FHLD held high
    in gf_seq's reset state (so OTA #2 no longer runs open loop from PD release to the first
    FTRK, where the outputs had drifted to 1.31 and 0.37 V at ss_cold), the wakeup bench still
    read 215 mV between OUTP and OUTN after the mid-frame power-down: Ch kept the 2000 e frame's
    charge through PD, since only the outputs were parked and OTA #2's inputs floated, and hold
    brought it back. Fix: gf_fa parks OTA #2's inputs at VCM in PD as well (two more small TGs),
    so Ch is emptied. Own row `wake_out`, the largest abs(OUTP - OUTN) from each PD release to the
    next FTRK: 0.39 mV at ss_cold (`signoff sim signoff/channel.toml wakeup --corner ss_cold
    --schematic`), against 215 mV without the input park.
41. **The drawn pixel took 13 % of the gain.** With gf_pixel extracted (its SN 1.9 fF heavier,
    mostly to VSS, so not bootstrapped) the frame's gain at ss_hot fell from 109.2 to 95.6 uV/e
    (`signoff sim signoff/channel.toml frame --corner ss_hot`, core and pixel extracted), 6 %
    over the 90 uV/e floor. Cf was left at six units a side: with five the gain would rise by a
    fifth, and 3000 e would take the accumulator past the +-0.3 V over which OTA #1 keeps its
    66 dB, for a margin that the corners do not ask for.
42. **Two pads side by side coupled 119 e.** The first drawn pixel had its pad 1.8 um from the
    cell's left edge, and the pair mirrored about that edge put the two pads 3.6 um apart: 152 aF
    between them (Magic), 119 e at X for a 3000 e neighbour against the 3 e bar, at every corner
    (`signoff run signoff/gf_pixel_pair.toml`); a transient frame on that pair read 119.9 e
    against the .ac bench's 119.4 e at tt. No screen fits between abutted pads at metal 5's
    1.6 um spacing, and a grounded ring inside the pixel would cost about 0.3 fF a side on SN.
    Fix: the pad is centred on the pixel's width, away from every edge, so any floorplan keeps
    neighbouring pads a pitch apart (46.4 um edge to edge in the pair). The plan's 14 aF for
    3 e also proved generous: with COL on its own follower, SN's effective capacitance from the
    neighbour's side reads 3.8 fF, so 3 e is about 4 aF onto SN.
43. **S2's switches with the plate reset in.** After note 39, S2 was the Cs path's worst switch
    (58.7 kOhm at ss_cold against the plan's 20). Equal-gate-area TGs that meet 20 kOhm
    (3/1.29 and 3.5/1.5, nfet/pfet W) took acc_steps at tt to 1.35 and 1.85 % on the extracted
    core; smaller unequal ones read 0.39 to 1.12 %, and S2 at S1's own size (1.0/0.15 + 2.0/0.35)
    0.61 to 0.69 % at the four corners, with S2 at about 16 kOhm at ss_cold (scratch copies,
    `signoff run signoff/gf_core.toml` in each). The pfet cut of note 28 was needed while plate
    A carried the summing nodes' common mode back to X; with PRST emptying Cs before every S1 it
    no longer is, and the error grows with the S2 devices' size rather than with their charge
    imbalance. Kept: S2 at 1.0/0.15 + 2.0/0.35, PRST at 3.5/0.15 + 1.5/0.35 (13.8 kOhm at
    ss_cold, own row `switch_ron_prst`). Loop margins at ss_cold and ff_hot and the noise at
    ss_hot moved by under 0.5 deg and 0.3 e against the equal-area sizes.
44. **CI is now far over its 30 minutes.** A `.ci/run` on a clean clone of 5b8e3bc spent 50 min
    (3026 s) wall on 8 cores in channel.toml's rows alone, against 22 min for the whole CI of
    aace156: the channel bench takes 19 to 21 min a corner (318 s at tt before), the frame 6 min
    a sample, loop_acc 6 min, and the wakeup bench over 20 min of CPU a corner, with the pixel
    extracted and PRST in every sample. That run failed two rows, both mended in d7eab34: the
    switch bench's operating point at tt fell back to a transient one at gmin 1e-15 (now 1e-14;
    its four corners rerun alone: drift 0.0006 to 0.32 mV) and signoff took wake_out's 1.36 mV as
    a missing unit prefix (now `as_printed`). A second `.ci/run`, on d7eab34, was still in
    channel.toml's rows 47 min in when this was written, and its end was not seen. On a 2-core
    machine the CI would not finish in 120 minutes. Not mended yet: the decks must be shortened
    (which time points the extracted pixel adds, the wakeup deck's length, the frame's ten
    mismatch samples) before more is drawn.
45. **The pedestal grew to -21 to -34 mV with the plate reset.** The dark frame read -2 mV at tt
    before and reads -25.5 mV now (frame bench in the `.ci/run` of 5b8e3bc; -21.3 to -33.5 mV over the
    corners). When PRST opens, its TGs leave their channel charge on the floating plates, and
    plate A hands it to X at S1: the same charge at every sample, so X ramps over the frame and
    the after-samples see more of it than the before-samples. Its size follows the PRST
    devices (3.5/0.15 + 1.5/0.35, chosen for the 5 time constants). It is an untrimmed
    pedestal, linear, the same at every charge (INL 0.005 to 0.023 %), and with 3000 e at
    99 uV/e it leaves the output inside the range over which OTA #2 keeps its gain. Not
    mended: smaller reset TGs trade it against the settling of note 43.

## CI time and the Ccl slip, drawn
46. **Every ngspice run took two threads.** ngspice is built with OpenMP here and runs BSIM4 on
    two threads unless told otherwise. Alone, the frame deck at tt took 132 s wall and 260 s of
    CPU on two threads, 182 s and 179 s on one; in CI, eight such runs side by side asked for
    sixteen threads on eight cores, and the frame took 447 s. Fix: `set num_threads=1` at the
    head of every deck's control block. What else was tried on the frame deck at tt (runs by hand
    on copies of signoff's run folder, two to four side by side, each compared within its batch):
    - step cap 10 ns instead of the 2 ns that `.tran 2n` implies: 48,400 to 32,200 accepted
      points, 17 % less time, gain 99.3386 to 99.3362 uV/e, pedestal within 10 uV;
    - reltol 3e-4 on top: 23 % less, gain -0.027 %, pedestal +0.10 mV at tt nominal. Put on
      the frame, channel and wakeup decks, it passed a whole `.ci/run` (2fbf0ac: 30 min, 227
      CPU-min) but moved the frame's gains by up to 0.37 % (ss_cold) and its samples by up to
      0.25 %, gain sigma 0.21 to 0.26 %, INL 0.025 to 0.084 %, the wake and cut errors up to
      twice: numerical error of the size of the figures. Reverted;
    - reltol 2e-4: 10 % less. reltol 1e-3: 44 % less, but the gain moved 0.28 %. chgtol 1e-13:
      half the time points, but the pedestal moved 1 mV. Gear integration: 31 % slower. A 20 ns
      cap: 2 % over 10 ns. KLU and Sparse: the same;
    - the drawn pixel against its schematic, 10 us of the deck: the same time. gf_core without its
      extracted capacitors: twice as slow (8.7 Newton iterations a point against 3.5).
    Kept: one thread everywhere, and the 10 ns cap on the frame, channel and wakeup decks
    (`signoff run signoff/channel.toml` on 696632d: frame gains within 0.01 % of the 2 ns runs of
    5b8e3bc, INL 0.005 to 0.025 %). reltol stays 1e-4.
    Two more things cost time. Eight runs side by side on this machine each ran about twice as
    slowly as one alone (frame at tt: 300 s in CI against about 150 s alone), and CPU-minutes
    count it. `loop_acc` spends its time in five operating points (each `ac` finds its own, 35 s
    at tt with gmin stepping), not in its sweep: 10 points a decade took 283 s against 298 s for
    25. The configurations ran one after another, so the six small ones added their own 4 to 5
    minutes; `scripts/run_signoff.tcl` now starts them beside the channel's, the model's gain row
    (the planted Ccl slip's row) is held at tt alone, and the model bench leaves its noise run to
    `make model` (the spectrum needs it; the comparison runs the model noiseless). channel.toml
    alone, after the threads and the step cap: 2516 s wall and 16,835 s of CPU (280 CPU-min),
    faults included. That is still over the 200 CPU-minutes: the frames themselves (ten mismatch
    samples, four corners, the model's own, six in the channel bench and six in the wakeup bench)
    are most of it, and none of them is a figure that no row reads. The whole `.ci/run` of
    97dcfca, with all of the above and reltol 1e-4: 41 min wall, 295 CPU-min, every configuration
    SIGNOFF PASS; the `.ci/run` of 8b4bf24, same circuits and decks, on the same machine: 50 min,
    355 CPU-min. Not mended: the CI is still over its aim.
47. **The planted Ccl slip stopped reaching the model.** It edited gf_pixel's schematic, and once
    the pixel ran extracted the model's block runs no longer saw it (model_gain 95.5 to 98.4 uV/e
    with and without it). Drawing it in `layout/gf_pixel.tcl` too took two tries. Dropping three
    of the four MIM units left X on nothing: X lands on the right-hand unit of row 0, not on
    unit 0, and the model's accumulator block then read X's step as 1.5 % of COL's and stopped on a
    log of a negative droop. Keeping the unit that X lands on broke COL instead, whose route up to
    the bootstrap capacitors starts on the last unit's bottom-plate strip (LVS: COL short of one
    MIM plate and two nfets). The patch now keeps that unit's place with a via from the COL plane
    to the route. LVS matches on the patched copy, and the model's gain at tt reads 49.6 uV/e
    (bar 90).

## The macro drawn

48. **The drawn bias resistors read 17 to 23 % high.** Magic extracts a drawn high-poly resistor
    as `res_high_po_0p35` segments, each with its own heads (about 590 Ohm), while the schematic
    had one `res_high_po` of the summed length. LVS compares lengths only, so it matched, and the
    extracted bias currents came out 15 to 30 % low (the PMOS mirror 4.82 against 3.38 uA at tt).
    The schematic now writes R1, R2 and R3 as the segments that the layout draws (3 x 3.85 um,
    10 x 24.1 um and 12 x 24.1 um of the 0p35 model), sized for the designed 5.0 uA unit current.
    A second part of the error was layout: M3 and M4 (W = 4) had been drawn as two W = 2 halves
    for an ABBA interleave, and W = 2 falls in another model bin (the mirror alone 15 % low). They
    are single W = 4 devices now, side by side over M1; the interleave is given up. Extracted and
    schematic currents agree within 0.7 % at every corner (`signoff/gf_bias.toml`).
49. **The pair bench's sink-bias holds never reached their node.** `bench/pair.spice` held
    `xpair.xa.vbh`, but the extracted pair names the net `xa_vbh`, so ngspice made a new node on a
    lone resistor and the sink bias floated on its switch leakage. With the hold on `xpair.xa_vbh`
    the coupling reads 0.021 e at tt (`signoff sim signoff/gf_pixel_pair.toml pair --corner tt`),
    in the range that the floating version gave.
50. **A margin column shorted every bias line to VCMI.** gf_fa came out 1.5 um wider than its first
    floorplan, gf_out grew with it, and the right margin's first column (VCMI) ran down through
    gf_out's VBN and VCN pins: LVS merged VBN, VCN and VCMI of every block. The margin's columns
    now start 1 um right of gf_out, whatever its width.
51. **gf_vcm's on-resistance row is taken at VCM = VDD/2.** Its four nfets are gated by VDD, so at
    1.62 V they cannot pass VCM + 0.3 V (15 MOhm at ss_cold). VCM is a DC reference from the host
    and the swing is on the switches behind VCMI, so the row (at most 1 kOhm, 0.80 kOhm at
    ss_cold) is judged at VDD/2; the worst over +-0.3 V is printed beside it.
52. **gf_fa's clock lines coupled unevenly into its two sides.** The first drawing let the
    inverters' output lines cross the P and N transmission-gate straps differently, and the hold
    step differed by 0.06 to 0.1 mV between OUTP and OUTN. The p-gate lines now run in a 3.35 um gap
    on the cell's axis, crossing both sides alike (0.016 to 0.018 mV).
53. **The planted start-up slip stopped reaching the bias.** It rewired Mjs's gate in the schematic
    only, and the channel now runs the drawn bias. The patch draws the slip in `gf_bias.tcl` too
    (Mjs's gate cut from the column that it shares with Mc2 and taken to VDD), so LVS still matches
    and the start-up row fails at every corner (20 to 22.8 us against 5, on a patched copy).
54. **The outputs after a wake moved from 1.3 to 10.3 mV apart** once gf_fa ran extracted (own row
    `wake_out`, bar 50 mV, ff_hot; 7.8 to 8.9 mV elsewhere). The parked flip-around is no longer
    symmetric: INP carries about 1.6 fF more to VCM than INN (its riser runs beside VCM's), and the
    two Ch sides differ by a few femtofarads through the metal-4 bridges of the interleaved array. Left
    as drawn: the output is held well inside the bar, and the first frame after a wake is judged
    by its own rows (wake-up gain 0.012 %, the frame after a mid-frame cut 0.49 %).
55. **The whole macro extracted.** Every block is drawn; `signoff/channel.toml` takes all of them
    from the macro's own Magic session, so a bench that instantiates gf_channel runs the macro
    extracted flat (3.06 pF of wiring) and a bench that instantiates one block runs that block
    extracted. The last wire-load estimates left `spice/` with the `gf_front` wrapper. Gains moved
    by less than 1 % (95.8 to 99.1 uV/e against 96.1 to 99.3), and one frame at tt took 204 s
    beside five other runs, about what the partly drawn channel took. The two macros stepped side
    by side couple 4.9e-5 e at most into each other, because stepping puts the neighbour's pixel a
    whole macro away; the macro above, whose bottom pin band faces this pixel's pad, was not
    simulated.
56. **CI with the macro.** The `.ci/run` on a clean clone of 0843706 (twelve configurations, every
    block drawn): `12 passed, 0 failed`, every configuration SIGNOFF PASS, 44 min wall and 327.1
    CPU-min on 8 cores; the channel configuration ended after 2631 s, the eleven others within
    544 s. The aim of 30 minutes and 200 CPU-minutes is still missed (`ci_time`).
57. **Mismatch on the drawn macro** (`make mc` on b5f395c, 10 fixed-seed samples at tt, every block
    extracted): every row met by every sample. The worst samples: INL 0.034 %, pedestal -32.9 mV,
    step error 0.75 %, outputs after a wake 12.2 mV apart, a frame after a mid-frame cut 0.56 %,
    gain sigma over mean 0.23 %. The crossings (`make crossings` on ff5917f) met every row too.
