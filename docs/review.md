# gayfeather-cms: review table

Each finding of the design review of the plan (findings R1 to R7), of its second round (R8 to
R14, and the cases it gave as minor points), and of the second review's cases 1 and 2, with the
test or run that covers it in this project and what that run showed. Unless a row says otherwise
figures come from **the CI run**: `.ci/run` on a clean clone of commit aace156, which ran
`signoff run` whole on every configuration in `signoff/`: `channel.toml` (every bench at tt,
ss_cold, ss_hot and ff_hot, the frame bench also under 10 fixed-seed mismatch samples, the model
and sequencer benches, and its planted faults) and the drawn cells' own `gf_core.toml`,
`gf_acc.toml`, `gf_ota.toml` and `gf_cmfb.toml`. In `channel.toml` gf_core, gf_ota and gf_cmfb
run extracted (Magic, capacitance only); gf_pixel, gf_bias and gf_fa are schematics. Per-bench
logs: build/signoff/NAME/spec/BENCH/CORNER/run.log (command.log for command benches).

| id | finding | test or run | what it showed |
|---|---|---|---|
| R1 | Single-ended Cs into the fully differential integrator loses the sum after ~3 samples (gain ~25 uV/e) | `acc_steps` (16 samples of one fixed 20 mV X step, each against the droop law, on gf_core); the `gain` row on the `frame` bench | Cs floats across the summing nodes in S2, SGN swapping its plates. The sum does not level off: each step is within 0.88 (tt) to 1.10 % (ss_hot) of the droop law on the extracted core (own 1 % bar: a listed miss at ss_hot and ff_hot, see R11). Gain 109.2 (ss_hot) to 112.5 uV/e (tt). The planted fault `ccl_unit_count` (Ccl with 1 of its 4 units) read 54.6 to 56.6 uV/e on this row in the CI run of 309d9a6; its `[[fault]]` entry now runs the model's gain row, which the same slip moves (row `model` below; design notes 36). |
| R2 | Stability measured only in the transfer state; hold (Cf only), ARST and FA track are worse | `loop_acc` (transfer, hold, hold into the flip-around's Ch, reset; DM and CM; each in both CMFB #1 refresh states) and `loop_out` (track, hold into 1 pF; both CMFB #2 states), Tian's injection with the DC point kept | Every configuration is printed. Worst DM over the accumulate phase 83.5 deg (hold, ss_cold), CM 89.4 deg, reset 76.0 deg (ss_cold); loop_out DM 79.2 deg, CM 89.6 deg (ss_cold). Extracted core, real transmission gates (R8). |
| R3 | Bias start-up fights power-down; floating VCMFB nodes draw unknown current | `pd` (whole channel, PD held, current from a transient) and `startup` (supply ramp from zero, and PD release) | Power-down current 0.45 uA at ff_hot (bar 2 uA); start-up 0.60 to 1.22 us (worst ss_cold, PD release). The planted fault `startup_injector_off` reads 20.0 to 22.9 us and fails the start-up row. |
| R4 | Mid-rail switches do not conduct at ss_cold | `switch` (Ron of the pixel's, the flip-around's and the CMFB's switches over VCM +- 0.3 V; leakage and a frame's drift) and `switch_acc` (gf_acc's own); `gain` and `inl` rows at ss_cold | At ss, 1.62 V, -40 C: worst Ron 19.7 kOhm (CMFB refresh switch; bar 20), Cs path 16.5 (extracted), Ch path 16.3, clamp 7.2 (bar 10). Worst drift over a frame 0.33 mV (summing node, hot corners; bar 1 mV). At ss_cold: gain 111.5 uV/e, INL 0.015 %. |
| R5 | OTA #1 offset and 1/f add 16 times with one sign | `frame` prints `pedestal_mv` at each corner and under mismatch; `noise` prints OTA #1's line | Dark-frame pedestal 0.08 (ss_cold) to 2.05 mV (tt); under mismatch at tt: `docs/mismatch.md`, with the output range. OTA #1's line 6.6 (ff_hot) to 10.0 e (ss_hot). |
| R6 | Free-running SC CMFB refresh kicks the outputs while the ADC samples | `channel` prints `hold_ripple_uv` over a VALID window | CMFB #2 refreshes only under FTRK and stays frozen under FHLD while VALID is high: ripple over the 3000 e frame's VALID window 21.8 (tt) to 100 uV (ss_cold) peak-to-peak, under 1 e. Found in this issue: a refresh phase that free-ran through the frame moved the pedestal from frame to frame on the extracted core (INL 0.73 %); locked to the frame's tick inside frames (design notes 26), INL 0.008 to 0.015 %. |
| R7 | Noise weights miss the clamp instant and the droop; SF 1/f larger than planned; ARST kT/Cf missing | `noise` prints each line, the total, and H(0) | The 17-point weight vector gives H(0) = 0. Lines at ss_hot, the worst corner: front end 12.9 e, OTA #1 10.0, Cs kT/C 7.8, OTA #1 at the flip-around's sampling 2.0, clamp residue 1.5, ARST kT/Cf 1.4, FA kT/Ch 1.2, OTA #2 1.1; total 18.4 e rms, an estimate (bar 30, stretch 20: met). |
| R8 | Stability shown on a stand-in, with no break that survives extraction | `loop_acc` on gf_core and `loop_out` on gf_out, phases held static; gf_core brings OTA #1's outputs out (O1P/O1N) apart from the loads they drive (L1P/L1N), joined in gf_channel; gf_out does the same for OTA #2 | The benches inject at that pin pair, so the extracted core keeps the break (gf_core is drawn with O1P/O1N and L1P/L1N as separate labelled nets). The figures of R2 are on the extracted core. |
| R9 | Cs and Cf scaled together lose the gain | the `gain` row at every corner | Cs and Cf were not scaled (5 and 6 units of 4.85 um). Gain 109.2 to 112.5 uV/e. |
| R10 | Current spent on lines that current does not move | `noise` at every corner; `loop_acc`, `loop_out` | Capacitance, not current: the column band limit 3 to 6 pF (gf_pixel) and gf_ota's output loads 0.75 to 1.5 pF, currents held. Noise 16.2 to 18.4 e; every phase margin at least 76.0 deg. |
| R11 | acc_steps blamed on the OTA's gain | runs on copies of the tt deck that read every node with and without the X step (design notes 25, 28, 29); `signoff run signoff/gf_core.toml` | An ideal CMFB #1, an ideal summing-node servo and bottom-plate sampling left the schematic's 2.0 % where it was. Two causes found instead. S2's pfets held 4.7 times the nfets' channel charge, which OTA #1 turned into an error growing with its output: pfets sized to the nfets' gate area, schematic 2.20 to 0.16 % at tt and at most 0.49 % at the four corners. On the extracted core (0.88 to 1.10 %) OTA #1's floating input common mode builds up and plate A hands it back to X: an ideal servo on it reads 0.58 %, and plate A held to VCM at the start of S1 0.39 % (tt copies). That cell change is not built: a listed miss of the project's own 1 % bar after three attempts. |
| R12 | gf_acc first reaches LVS inside the assembly | `signoff run signoff/gf_acc.toml` | DRC zero (KLayout and Magic), LVS match, alone; its row runs on `switch_acc`, a bench of gf_acc's own switches split from `switch`: Cs-path Ron 2.7 to 16.5 kOhm extracted (bar 20, worst ss_cold). |
| R13 | CI headroom for the extracted core is about 1.4x | `.ci/run` prints its wall time and CPU-minutes | The CI run (aace156, alone on this session's 8-core machine): 22 min wall and 158.3 CPU-min, inside the 30-minute aim and the 200 CPU-min budget, with the model and sequencer benches and four faults in `channel.toml`. The run before it (f615667, five faults, the model's fault on the full model bench) took 43 min and 189.8 CPU-min: signoff runs the faults after the rows and, with five, each fault's corners one after another (design notes 36). Earlier cuts (design notes 30): a sine bench clock, the noise PSDs interpolated onto the 5 kHz grid, reltol 1e-4 in the channel decks, 10 us of idle at 2 nA. |
| R14 | OTA #1's noise line counts the closed-loop noise gain | `noise`: OTA #1's summing-node noise v(I1P, I1N) at each transfer's end, chopped, referred like a sample of X; its output noise at the flip-around's sampling instant, once | OTA #1 6.6 to 10.0 e, and 1.6 to 2.0 e at the flip-around's instant. |
| 2nd-1 | CMFB #2 never refreshed while the channel idles | `wakeup` bench: 2 nA (200 times the case's leakage) drawn from OTA #2's VCMFB through 10 us of idle (the charge of 20 us at 1 nA), then a 2000 e frame against a settled frame of the same charge | 0.023 to 0.055 % (own row `idle_gain`, bar 1 %). |
| 2nd-2 | The drawn core would have no DRC, LVS or extraction of its own | `signoff run signoff/gf_core.toml` | gf_core drawn (`layout/gf_core.tcl`): zero DRC errors, LVS match, its own row on the extracted core (charge gain 1.75 to 1.78). Its planted layout fault, the summing-node pair crossed where it enters OTA #1, is caught by LVS. |
| 2nd-3 | Wake-up as a host sees it: START pulsed for one clock at PD release + 5.00 us | `wakeup` bench, START pulses, gf_seq in d_cosim | READY rises on the 79th clock edge after PD falls (at most 4.94 us). Each pulsed START starts its frame on the expected tick at every corner (own row `wakeup_start`); wake-up gain error 0.012 to 0.032 %. |
| 2nd-4 | A power-down in the middle of a frame spoils the next one (4.6 mV, ss_cold) | `wakeup` bench: PD at tick 250 of a 2000 e frame for 2 us, the next 2000 e frame against a settled one, both against a settled dark frame | S1 now empties Cs in every frame's reset (gf_seq). 0.18 to 0.24 % (own row `pd_midframe`, bar 1 %). |
| 2nd-5 | References in any order: VRST before VDD drew 6.0 mA | `wakeup` bench: VDD first, then references first (4 us ramps), peak current from each reference; the frames after | Reset pfet's n-well on VRST; VCM reaches the channel through lvt nfets gated by VDD (gf_vcm). Peak 4.2 uA (own row `ref_current`, bar 10 uA), the displacement current of the macro's capacitors; gain of the frames after 109.0 to 112.3 uV/e. |
| 2nd-6 | Bottom-plate sampling as planned | gf_acc's delay measured alone (design notes 22); `acc_steps` | S1's X side opens 6.8 to 14.5 ns after its VCM side, extracted (closes within 0.8 ns). acc_steps unchanged by it (R11). |
| 2nd-7 | Host references through a real source | every bench that runs the channel feeds VCM and VRST through 200 Ohm (`bench/fixture.spice`); the channel's own 2 pF on VCM | Gain, INL and pedestal as above (R1, R5, R6). The `switch` and loop benches hold VCM ideal: they measure DC resistance and small-signal loops. |
| noise-Cs | The noise bench must measure the capacitors it refers to (second issue, item 2) | `noise` at tt on the schematic core of two clean clones, one with the planted `cs_unit_count` patch (Cs drawn with 2 of its 5 units) | Cs read from the circuit 261 fF, 111 fF with the patch; the Cs kT/C line 7.7 to 10.1 e, the front end 11.9 to 10.6 e, the total 16.0 to 16.8 e: every line moves with the capacitor. |
| model | The real-number model must agree with the transistors on conversion gain within 2 %, with its parameters from block runs at the same corner (specification) | `model` bench (`scripts/model.tcl`): pixel, accumulator and flip-around block runs and the noise bench give the parameters; then the transistor `frame` deck and the model on the same charges (a dark frame, then 2000 e at tick 180) | 0.22 (ss_cold) to 0.58 % (ff_hot); the model's own gain 108.8 to 112.0 uV/e. The planted `ccl_unit_count` patch moves the model with the circuit: at tt the patched pixel's block runs give k 0.213 (from 0.068), the model 56.8 uV/e against the patched transistor frame's 56.6 (a tt run of the model bench on a patched copy); in the CI run the fault's model gain reads 54.2 to 56.8 uV/e and fails the model's gain row. |
| seq-1 | The reset test must fail on a copy with one flip-flop left out of reset (issue 7) | planted `seq_reset_one_ff` (ca1 out of gf_seq's reset branch), run as a `[[fault]]` of the `seq_reset` row | `x_outputs = 40`: ca1 unknown on 20 clock edges in the rst_n run and 20 in the PD run. |
| seq-2 | A register that only feeds an `if` or a `case` can be left out of reset and keep every output known, since Icarus takes X as false there | own row `seq_reset_state`: the reset test also reads gf_seq's own registers by name | 0 on gf_seq; with `vcnt` or `mode` left out of reset (scratch copies, not committed) 40, with every output still known; the self-checking bench caught both as well. |
| seq-3 | A phase fault could crash the bench instead of being counted: the model stops on overlapping or unknown phases | the self-checking bench feeds the model 1 ps after gf_seq, counts the bad phase and parks the model in PD; planted `seq_s2_early` (S2 rising on the edge where S1 falls) as a `[[fault]]` of `seq_bench` | `failures = 3`: the tick table's S2, no tick with both low, S1 not falling a tick before S2, each counted 1364 times. |
