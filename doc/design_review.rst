Design review
=============

Faults found by reading the plan (rounds one to three, R1 to R18), by the second round's runs of
the landed circuit (2nd-1 to 2nd-7), and while building (own findings). Each row gives the
failing case as found, its severity, the fix or why there is none, and the run that covers it.
Severity: *high* would miss a row of the specification at some corner, *medium* would miss one
of the project's own rows or hide a fault from a test, *low* costs margin only.
Figures come from `signoff run` of every configuration on commit ff5917f, each of which ended
SIGNOFF PASS, with every analog block drawn and run extracted. Every noise figure is an estimate.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 28 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R1
     - Cs single-ended into a fully differential integrator: half of each sample is common
       mode, the sum levels off after about 3 samples, gain about 25 uV/e
     - high
     - Cs floats across the summing nodes in S2, SGN swaps its plates; Cf 300 fF a side
     - ``acc_steps``: 0.61 to 0.69 % (own bar 1 %); ``gain`` row: 95.8 to 99.1 uV/e
   * - R2
     - Stability shown only in transfer; hold with Cf alone, ARST and the flip-around's track
       are worse (30 to 50 deg expected in hold)
     - high
     - ``loop_acc`` breaks transfer, hold, hold into Ch and reset; ``loop_out`` track and hold
     - ``loop_acc``: worst DM 83.4, CM 89.4, reset 75.8 deg; ``loop_out``: 78.6 and 89.6 deg
       (all at ss_cold)
   * - R3
     - PD held at ff_hot: the start-up injects 5 to 100 uA into the clamped bias
     - high
     - PD opens the injector and forces its sense node; PD pulls VCMFB to VSS
     - ``pd``: 0.49 uA at ff_hot; ``startup``: at most 1.22 us (bias drawn); planted
       ``startup_injector_off`` fails the start-up row
   * - R4
     - Mid-rail nfet_01v8 and pfet_01v8 switches barely conduct at ss_cold (17 MOhm)
     - high
     - Every mid-rail switch a TG of lvt devices, sized at ss_cold
     - ``switch``: worst 19.8 kOhm, clamp 7.3 kOhm; ``switch_acc``: Cs path 16.5 kOhm, plate
       reset 13.7 kOhm (ss_cold; design notes 39 and 43 on the bench's comparisons)
   * - R5
     - OTA #1's offset and 1/f add 16 times with one sign (40 to 80 mV pedestal)
     - high
     - SGN chops OTA #1's inputs and outputs
     - ``frame``: pedestal -21 to -34 mV, the plate reset's charge (design notes 45);
       ``noise``: OTA #1 7.5 to 10.9 e
   * - R6
     - Free-running SC CMFB refresh kicks the outputs by 130 to 190 e while the ADC samples
     - high
     - Refresh free-runs only until the first release; CMFB #2 frozen under FHLD
     - ``channel``: 28 to 85 uV peak to peak over VALID, under 1 e
   * - R7
     - Noise weights miss the clamp instant and the droop; SF 1/f twice the plan; ARST kT/Cf
       missing
     - high
     - 17-point weights from the droop recursion, H(0) = 0; ARST and OTA lines added
     - ``noise``: H(0) = 0, each line printed; total 18.3 to 20.7 e (an estimate)
   * - R8
     - Stability benches rebuilt the networks with fixed resistors; the extracted core had no
       place to inject
     - high
     - gf_core brings OTA #1's outputs out apart from their loads (O1P/O1N, L1P/L1N)
     - ``loop_acc``, ``loop_out`` on the extracted core (R2's figures)
   * - R9
     - Cs and Cf scaled together: gain 86 to 89 uV/e
     - high
     - Cs grows only with Ccl >= 16 Cs; not scaled
     - ``gain`` row: 96.1 to 99.3 uV/e with the pixel drawn (design notes 41), 95.8 to 99.1
       with the whole macro drawn
   * - R10
     - Current spent on sampled-thermal lines that only capacitance moves
     - medium
     - Column band limit 3 to 6 pF, OTA loads 0.75 to 1.5 pF, currents held
     - ``noise``, ``loop_acc``, ``loop_out`` (figures above)
   * - R11
     - acc_steps blamed on OTA #1's gain (1.9 % at tt, 2.1 % at ff_hot)
     - medium
     - Causes found instead: S2's pfet channel charge (pfets sized to the nfets' gate area),
       then OTA #1's floating input common mode handed back to X by plate A (fixed by R18)
     - separating runs in the design notes (25, 28, 29, 37, 43); ``acc_steps``: 0.61 to
       0.69 %, off the pending list
   * - R12
     - gf_acc would first reach LVS inside the assembly
     - medium
     - gf_acc has its own layout key and configuration
     - ``signoff run signoff/gf_acc.toml``: DRC zero, LVS match, Cs path 16.5 kOhm
   * - R13
     - CI headroom for the extracted core about 1.4x
     - medium
     - Long decks shortened (sine clock, interpolated PSDs, reltol 1e-4, short idle); one
       ngspice thread a run, a 10 ns step cap on the frame decks, configurations side by side
       (design notes 46). The whole macro extracted costs about what the partly drawn channel
       did: one ``frame`` at tt on it took 204 s beside five other runs, against about 150 s
       alone and 300 s in CI before
     - ``.ci/run`` prints its wall time and CPU-minutes: 44 min and 327 CPU-min on a clean clone
       of 0843706, still over the aim (``ci_time`` on the pending list)
   * - R14
     - OTA #1's noise line counted the closed-loop noise gain (12.1 e read for 7.2)
     - medium
     - The line is the summing nodes' differential noise at each transfer's end, chopped
     - ``noise``: OTA #1 7.5 to 10.9 e in the transfers, 1.8 to 2.3 e at the flip-around
   * - R15
     - A shield bootstrapped on COL under the SN pad: 10 to 13 fF counted in the noise though
       not in the gain; total 30 to 33 e at ff_hot
     - high
     - SN's drawn load at most 2 fF counted whole: the smallest legal pad on metal 5 over the
       substrate, SN's route short; the noise bench runs the drawn pixel
     - own row ``pixel_sn_cap``: 7.87 to 8.09 fF (at most 8.2, the schematic's 6.2 plus 2);
       ``noise`` with gf_pixel extracted: SN 14.2 to 14.3 fF with the sensor, front end 12.7 to
       14.9 e, total at most 20.7 e
   * - R16
     - The pair's figure read at SN misses charge coupled onto X (4 fF along the shared edge
       is 3 e); the neighbouring macros' accumulator and output nodes move in step with a frame
     - high
     - Read at X, v(X)/v(X'), with v(SN)/v(SN') beside it; then two whole macros stepped as an
       array places them, the neighbour's SN, ACCP/ACCN and OUTP/OUTN driven at a 3000 e
       frame's swing, this macro's X, ACCP/ACCN and OUTP/OUTN read
     - ``pair`` on the extracted pair: 0.018 to 0.024 e at X, 0.010 to 0.013 e through SN;
       planted ``pair_col_beside_sn`` 119 to 131 e (caught). A first drawing with the pads
       side by side read 119 e, fixed by centring the pad (design notes 42); a transient frame
       on it at tt read 119.9 e against the ``.ac`` bench's 119.4 e. ``macro_pair`` on the two
       macros extracted together (``signoff/gf_channel.toml``): 4.2e-5 to 4.9e-5 e (bar 3 e).
       The macro above, whose pin band faces this pad, was not simulated
   * - R17
     - VCM before VDD forward-biases every TG pfet on VCM (about 1.5 mA)
     - high
     - Already built: gf_vcm passes VCM through lvt nfets gated by VDD
     - own row ``ref_current``: at most 5.9 uA
   * - R18
     - Plate-A reset in the bottom-plate delay leaves 80 to 95 % of the residue; one slowed
       tick would tie X to a summing node
     - high
     - A tick of its own from gf_seq (PRST, tick 0 of each sample; S1 ticks 2 to 6); TGs
       from both plates to VCM
     - ``acc_steps`` on the extracted core: 0.61 to 0.69 % (0.88 to 1.10 % before); own row
       ``switch_ron_prst``: 13.7 kOhm at ss_cold, 5 (Ron A + Ron B) Cs about 41 ns of the 62.5 ns
       tick
   * - 2nd-1
     - CMFB #2 never refreshed while the channel idles
     - medium
     - Idle drawn 2 nA from CMFB #2's node for 10 us, then a 2000 e frame
     - own row ``idle_gain``: at most 0.042 %
   * - 2nd-2
     - The drawn core would have no DRC, LVS or extraction of its own
     - medium
     - gf_core is its own drawn cell; planted ``core_sum_pair_crossed``
     - ``signoff run signoff/gf_core.toml``: DRC zero, LVS match, the crossed pair caught by LVS
   * - 2nd-3
     - A host that pulses START one clock at PD release + 5.00 us
     - high
     - READY by the 79th edge
     - own row ``wakeup_start``: met at every corner
   * - 2nd-4
     - PD in mid-frame spoils the next frame (4.6 mV at ss_cold)
     - high
     - S1 empties Cs in every frame's reset slot
     - own row ``pd_midframe``: at most 0.49 %
   * - 2nd-5
     - VRST before VDD drew 6.0 mA through the reset pfet's well
     - high
     - Reset pfet's n-well on VRST; gf_vcm
     - own row ``ref_current``: at most 5.9 uA
   * - 2nd-6
     - Bottom-plate sampling as planned
     - low
     - Local delay in gf_acc (X side opening after the VCM side); PRST now empties Cs first
     - design notes 22; ``acc_steps``
   * - 2nd-7
     - Host references through a real source
     - low
     - 200 Ohm in every channel bench; 2 pF of the macro's own on VCM
     - ``frame``, ``channel``
   * - wake-out
     - From PD release to the first FTRK (about 25 us) FTRK and FHLD were both low: OTA #2
       ran open loop, outputs 1.31 and 0.37 V at ss_cold, ACCP/ACCN kicked by 0.27 V at FTRK
     - medium
     - gf_seq's reset state holds FHLD high, so the flip-around holds its parked level
     - own row ``wake_out``: at most 10.3 mV (ff_hot; 1.32 mV before gf_fa was drawn, design
       notes 54); 215 mV before gf_fa parked OTA #2's inputs in PD (design notes 40)
   * - noise-Cs
     - The noise bench must read the capacitors it refers to
     - medium
     - Capacitances measured from the simulated circuit
     - ``noise`` on a copy with ``cs_unit_count`` (Cs 261 to 111 fF read)
   * - model
     - The model must move with the circuit, not with its own constants
     - high
     - Parameters from block runs at the same corner
     - ``model``: 0.05 to 0.91 %; planted ``ccl_unit_count`` (drawn in the pixel's schematic
       and layout alike): the model's gain 49.6 uV/e at tt, caught (design notes 47)
   * - seq-1
     - A flip-flop left out of reset
     - medium
     - The reset test fails on any unknown output
     - planted ``seq_reset_one_ff``
   * - seq-2
     - A register that only feeds an ``if`` hides X in Icarus
     - medium
     - The reset test reads gf_seq's own registers
     - own row ``seq_reset_state``
   * - seq-3
     - A phase fault crashed the model instead of being counted
     - medium
     - The bench feeds the model 1 ps late and parks it on a bad phase
     - planted ``seq_s2_early``
   * - macro-1
     - Drawn high-poly resistors extract as 0p35 segments with their own heads: the bias's
       resistors 17 to 23 % high and its currents 15 to 30 % low, while LVS matched
     - high
     - The schematic writes the segments that the layout draws; M3 and M4 drawn whole (W = 2
       halves fell in another model bin)
     - ``signoff run signoff/gf_bias.toml``: extracted and schematic currents within 0.7 % at
       every corner; start-up 0.58 to 1.22 us (design notes 48)
   * - macro-2
     - A margin column of the assembly ran through gf_out's bias pins once gf_fa grew 1.5 um:
       VBN, VCN and VCMI of every block merged
     - high
     - The margin's columns start right of gf_out, whatever its width
     - LVS of gf_channel (design notes 50)
   * - macro-3
     - The pixel pair bench held a node that the extraction does not have (``xa.vbh`` for
       ``xa_vbh``), so the sink bias floated on leakage
     - low
     - Held on the extracted net's own name
     - ``pair`` at tt: 0.021 e (design notes 49)
   * - macro-4
     - gf_fa's clock lines crossed its P and N straps unequally: the hold steps differed by 0.06
       to 0.1 mV
     - low
     - p-gate lines in a gap on the cell's axis
     - ``switch_fa``: 0.016 to 0.018 mV P minus N (design notes 52)
   * - macro-5
     - A bias line swapped between the two OTAs in the assembly would go unseen by any row
     - medium
     - LVS of the whole macro
     - planted ``macro_bias_swapped`` (gf_out's VBN and VCN pins on each other's columns),
       caught by LVS
