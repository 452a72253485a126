# gayfeather-cms: review table

Each finding of the design review of the plan (the project's "design review of the plan",
2026-12-20, findings R1 to R7) and of the second review of the plan (its cases 1 and 2), with the
test or run that covers it in this project and what that run showed. Figures are schematic-level
(no layout yet). Unless a row says otherwise they come from **the CI run**: `.ci/run` on a clean
clone of commit 51fb95d, which ran `signoff run signoff/channel.toml` whole (every bench at tt,
ss_cold, ss_hot and ff_hot, the frame bench also under 10 fixed-seed mismatch samples, and both
planted faults); its per-bench logs are build/signoff/channel/spec/BENCH/CORNER/run.log.

| id | finding | test or run | what it showed |
|---|---|---|---|
| R1 | Single-ended Cs into the fully differential integrator loses the sum after ~3 samples (gain ~25 uV/e) | `acc_steps` (16 samples of one fixed 20 mV X step, each against the droop law); the `gain` row on the `frame` bench | Cs floats across the summing nodes in S2, SGN swapping its plates (gf_acc). The sum does not level off: each step is 0.979 to 1.004 of the droop law's (worst error 2.09 % at ff_hot, 1.92 % at tt: a listed miss of the project's own 1 % bar, see signoff/pending; 0.44 % ss_cold, 0.08 % ss_hot). Gain 108.4 (ss_hot) to 112.0 uV/e (tt). The planted fault `cs_unit_count` (2 of Cs's 5 units) reads 51.7 to 53.0 uV/e and fails the gain row. |
| R2 | Stability measured only in the transfer state; hold (Cf only), ARST and FA track are worse | `loop_acc` (transfer, hold between transfers, hold into the flip-around's Ch, reset; DM and CM each, Tian's method with the DC point kept) and `loop_out` (track, hold into 1 pF) | Every configuration is printed. Worst DM over the accumulate phase 78.8 deg (hold, ff_hot), CM 89.0 deg (ss_cold), reset 70.6 deg (ff_hot); loop_out DM 73.2 deg (track, ff_hot), CM 89.5 deg (ss_cold). The switch resistances (7.2 kOhm chopper and ARST, 20 kOhm S2 and FA) are in the loops as resistors at their ss_cold worst. |
| R3 | Bias start-up fights power-down; floating VCMFB nodes draw unknown current | `pd` (whole channel, PD held, current from a transient) and `startup` (supply ramp from zero, and PD release) | PD opens the start-up's injector and forces its sense node; gf_cmfb pulls VCMFB to VSS in PD. Power-down current 0.37 uA at ff_hot (bar 2 uA), 0.00016 uA at ss_cold; start-up 0.60 to 1.21 us (worst ss_cold, PD release). The planted fault `startup_injector_off` reads 20.0 to 22.9 us and fails the start-up row. |
| R4 | Mid-rail switches do not conduct at ss_cold | `switch` (Ron of each switch class over VCM +- 0.3 V; leakage and a frame's drift); `gain` and `inl` rows at ss_cold | Every mid-rail switch is an lvt transmission gate. At ss, 1.62 V, -40 C: worst Ron 19.6 kOhm (CMFB refresh switch; bar 20), Cs path 16.4, Ch path 16.3, clamp 7.2 (bar 10). Worst drift over a frame 0.32 mV (summing node, ss_hot and ff_hot; bar 1 mV). At ss_cold: gain 110.5 uV/e, INL 0.018 %. |
| R5 | OTA #1 offset and 1/f add 16 times with one sign | `frame` prints `pedestal_mv` at each corner and under mismatch; `noise` prints OTA #1's line | SGN chops OTA #1 (inputs and outputs swapped in the hit slot). Dark-frame pedestal 0.07 mV (ss_cold) to 10.7 mV (ff_hot); under 10 mismatch samples at tt from -24.2 to +25.9 mV (about 230 e), which fits the output swing. OTA #1's noise line 10.2 (ss_cold) to 12.1 e (ff_hot). |
| R6 | Free-running SC CMFB refresh kicks the outputs while the ADC samples | `channel` prints `hold_ripple_uv` over a VALID window | Refresh as the plan (gf_seq: CMFB #1 only in reset, clamp and the S1 halves, CMFB #2 only under FTRK, frozen under FHLD while VALID is high). Ripple over frame 6's (3000 e) VALID window 10.7 (ff_hot) to 40.1 uV (ss_cold) peak-to-peak, under 0.4 e. Found while building: CMFB #1's refresh also kicked VBN, which the pixel's sink shared, and moved the pedestal frame to frame (INL 0.9 %); fixed by holding the sink's bias (design notes, 14). |
| R7 | Noise weights miss the clamp instant and the droop; SF 1/f larger than planned; ARST kT/Cf missing | `noise` prints each line, the total, and H(0) | The 17-point weight vector (clamp instant and 16 samples, droop recursion) gives H(0) = 2e-15. Lines at ff_hot, the worst corner: front end 15.7 e, OTA #1 12.1, Cs kT/C 8.4, ARST kT/Cf 1.6, FA kT/Ch 1.3, OTA #2 1.3, clamp residue 1.3; total 21.7 e rms, an estimate (bar 30, stretch 20: missed). 19.7 e at tt. |
| 2nd-1 | CMFB #2 never refreshed while the channel idles; the next frame's output common mode is off and VALID still rises | `idle` (1 nA, 100 times the case's leakage, drawn from OTA #2's VCMFB through 20 us of idle, then a 2000 e frame against the same frame before the idle) | The case held for the plan. gf_seq now free-runs CMFB #2's refresh from the tick after VALID falls, idle included, until 4 ticks before the next FTRK falls. After the idle: gain 0.008 to 0.028 % from the frame before (own row `idle_gain`, bar 1 %), output common mode 7 to 19 mV from VCM at the ADC's instant. The bench was not run against the unfixed sequencer. |
| 2nd-2 | The drawn core would have no DRC, LVS or extraction of its own, only its leaves | not built yet | No layout exists in this issue. Listed in signoff/pending (`core_assembly_layout`): gf_core gets its own layout key and kind-analog configuration, and the noise and loop_acc rows use its extracted netlist. |
