# gayfeather-cms: review table

Each finding of the design review of the plan (the project's "design review of the plan",
2026-12-20, findings R1 to R7) and of the second review of the plan (its cases 1 and 2), with the
test or run that covers it in this project and what that run showed. Figures are schematic-level
(no layout yet); each names the run that made it. `signoff sim` runs are
`signoff sim signoff/channel.toml BENCH --corner C --samples 0`; "sign-off run" is
`signoff run signoff/channel.toml` (whole), whose figures are in
build/signoff/channel/report.json.

| id | finding | test or run | what it showed |
|---|---|---|---|
| R1 | Single-ended Cs into the fully differential integrator loses the sum after ~3 samples (gain ~25 uV/e) | `acc_steps` (16 samples of one fixed 20 mV X step, each against the droop law); the `gain` row on the `frame` bench | Cs floats across the summing nodes in S2 with SGN swapping its plates (gf_acc). The steps do not level off: worst step against the droop law 0.98 to 1.004 of it (acc_steps, signoff sim at all four corners; error 1.9 % at tt, 2.1 % at ff_hot, a listed miss of the project's own 1 % bar, see signoff/pending). Gain 113.1 uV/e (tt), 111.4 (ss_cold), 112.8 (ff_hot) from signoff sim frame; every corner in the sign-off run. |
| R2 | Stability measured only in the transfer state; hold (Cf only), ARST and FA track are worse | `loop_acc` (transfer, hold between transfers, hold into the flip-around's Ch, and reset, DM and CM each, Tian's method with the DC point kept) and `loop_out` (track and hold into 1 pF) | Each configuration is printed. Worst DM over the accumulate phase 78.8 deg (hold, ff_hot), CM 89.0 deg (ss_cold), reset 70.6 deg (ff_hot); loop_out DM 73.2 deg (track, ff_hot), CM 89.5 deg (signoff sim loop_acc / loop_out at all four corners). The switch resistances (7.2 kOhm chopper and ARST, 20 kOhm S2 and FA) are in the loop as resistors at their ss_cold worst. |
| R3 | Bias start-up fights power-down; floating VCMFB nodes draw unknown current | `pd` (whole channel, PD held, current from a transient) and `startup` (supply ramp from zero, and PD release) | PD opens the start-up's injector and forces its sense node; gf_cmfb pulls VCMFB to VSS in PD. Power-down current 0.37 uA at ff_hot (bar 2 uA), 0.002 uA at tt; start-up 0.60 to 1.21 us, worst at ss_cold from PD release (signoff sim pd / startup at all four corners). The planted fault `startup_injector_off` (injector's series switch tied off) reads 20 us at tt (signoff sim on a patched copy). |
| R4 | Mid-rail switches do not conduct at ss_cold | `switch` (Ron of each switch class over VCM +- 0.3 V; leakage and a frame's drift at the hot corners); `gain` and `inl` rows at ss_cold | Every mid-rail switch is an lvt transmission gate. Worst Ron at ss, 1.62 V, -40 C: 19.6 kOhm (CMFB refresh switch; bar 20), Cs path 16.4, Ch path 16.3, clamp 7.2 (bar 10); worst drift over a frame 0.32 mV (summing node, ff_hot; bar 1 mV) (signoff sim switch at all four corners). Gain at ss_cold 111.4 uV/e (signoff sim frame). |
| R5 | OTA #1 offset and 1/f add 16 times with one sign | `frame` prints `pedestal_mv` at each corner and under mismatch; `noise` prints OTA #1's line | SGN chops OTA #1 (inputs and outputs swapped in the hit slot). Dark-frame pedestal -1.8 mV (tt), -0.4 (ss_cold), -1.4 (ff_hot) (signoff sim frame); under 10 mismatch samples: in the sign-off run. OTA #1's noise line 10.8 e (tt), 12.1 e (ss_hot) (signoff sim noise). |
| R6 | Free-running SC CMFB refresh kicks the outputs while the ADC samples | `channel` prints `hold_ripple_uv` over the VALID window | Refresh as the plan (gf_seq: CMFB #1 only in reset, clamp and the S1 halves, CMFB #2 only under FTRK, frozen under FHLD while VALID is high). Ripple over frame 6's (3000 e) VALID window 29.5 uV peak-to-peak at tt, about 0.3 e (signoff sim channel tt). Found while building: CMFB #1's refresh also kicked VBN, which the pixel's sink shared, and moved the pedestal frame to frame (INL 0.9 %); fixed by holding the sink's bias (design notes, 14). |
| R7 | Noise weights miss the clamp instant and the droop; SF 1/f larger than planned; ARST kT/Cf missing | `noise` prints each line, the total, and H(0) | The 17-point weight vector (clamp instant and 16 samples, droop recursion) gives H(0) = 2e-15. Lines at tt: front end 22.9 e, OTA #1 10.8, Cs kT/C 7.7, ARST kT/Cf 1.5, FA kT/Ch 1.2, OTA #2 1.2, clamp residue 1.1; total 26.6 e rms, an estimate (bar 30, stretch 20); 29.7 e at ss_hot (signoff sim noise). |
| 2nd-1 | CMFB #2 never refreshed while the channel idles; the next frame's output common mode is off and VALID still rises | `idle` (1 nA, 100 times the case's leakage, drawn from OTA #2's VCMFB through 20 us of idle, then a 2000 e frame against the same frame before the idle) | The case held for the plan. gf_seq now free-runs CMFB #2's refresh from the tick after VALID falls, idle included, until 4 ticks before the next FTRK falls. Gain error after the idle 0.29 %, output common mode 14 mV from VCM at the ADC's instant (signoff sim idle tt; own row `idle_gain`, bar 1 %). |
| 2nd-2 | The drawn core would have no DRC, LVS or extraction of its own, only its leaves | not built yet | No layout exists in this issue. Listed in signoff/pending (`core_assembly_layout`): gf_core gets its own layout key and kind-analog configuration, and the noise and loop_acc rows use its extracted netlist. |
