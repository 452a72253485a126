// gf_seq self-checking bench, around the channel model.
`timescale 1ns/1ps
`default_nettype none

module gf_seq_tb;

  localparam real TICK       = 62.5;      // ns, 16 MHz
  localparam int  MAX_CYCLES = 400000;    // time-out, clock cycles
  localparam real T_START_NS = 5000.0;    // host START after PD or rst_n falls
  localparam real Q_EVENT_E  = 2000.0;
  localparam int  T_EVENT    = 180;       // two ticks after SGN rises
  // event against the closed form: the sensor's C(V) takes 0.02 % off a 2000 e step at 18 V
  // (the closed form is small-signal), and COL settles for 20 ticks, about 30 tau_col, before
  // the first after-sample
  localparam real EVENT_TOL_PCT = 0.1;

  // output bits, in this order throughout
  localparam int B_RSTB = 14, B_CLAMP = 13, B_ARST = 12, B_PRST = 11, B_S1 = 10, B_S2 = 9,
                 B_SGN = 8, B_CA1 = 7, B_CA2 = 6, B_CB1 = 5, B_CB2 = 4, B_FTRK = 3, B_FHLD = 2,
                 B_READY = 1, B_VALID = 0;
  localparam int N_OUT = 15;
  // rstb 0, clamp 1, arst 1, fhld 1, rest 0
  localparam logic [14:0] SAFE = 15'b011_0000_0000_0100;

  // ---- named checks ----
  localparam int F_TABLE      = 0;        // 0..14: tick table, one per output bit
  localparam int F_BETWEEN    = 15;
  localparam int F_S12_OVL    = 16;
  localparam int F_S12_GAP    = 17;
  localparam int F_PS1_OVL    = 18;
  localparam int F_PS1_GAP    = 19;
  localparam int F_PS2_OVL    = 20;
  localparam int F_PS2_GAP    = 21;
  localparam int F_FA_OVL     = 22;
  localparam int F_FA_GAP     = 23;
  localparam int F_CA_OVL     = 24;
  localparam int F_CA_GAP     = 25;
  localparam int F_CB_OVL     = 26;
  localparam int F_CB_GAP     = 27;
  localparam int F_RELEASE    = 28;
  localparam int F_CS_EMPTY   = 29;
  localparam int F_S1_S2      = 30;
  localparam int F_PRST_S1    = 31;
  localparam int F_CA_S2      = 32;
  localparam int F_CA_FTRK    = 33;
  localparam int F_CA_REL     = 34;
  localparam int F_CA_FROZEN  = 35;
  localparam int F_CB_FTRK    = 36;
  localparam int F_CB_FROZEN  = 37;
  localparam int F_CB_PERIOD  = 38;
  localparam int F_V_START    = 39;
  localparam int F_V_LEN      = 40;
  localparam int F_V_FHLD     = 41;
  localparam int F_PD_NOW     = 42;       // +0 pd, +4 rst_n
  localparam int F_PD_HELD    = 43;
  localparam int F_PD_READY   = 44;
  localparam int F_PD_START   = 45;
  localparam int F_EVENT      = 50;
  localparam int F_DARK       = 51;
  localparam int F_MODEL_OFF  = 52;
  localparam int N_CHECKS     = 53;

  string name_of [N_CHECKS];
  int    n_fail  [N_CHECKS];
  string first_at[N_CHECKS];

  // ---- clock, inputs ----
  logic clk   = 1'b0;
  logic rst_n = 1'b1;
  logic pd;                                // power-up under PD, from 1 ns
  logic start = 1'b0;
  always #(TICK / 2.0) clk = ~clk;

  logic rstb, clamp, arst, prst, s1, s2, sgn, ca1, ca2, cb1, cb2, ftrk, fhld, ready, valid;
  real  vout;
  logic held;

  gf_seq u_seq (
    .clk, .rst_n, .pd, .start,
    .rstb, .clamp, .arst, .prst, .s1, .s2, .sgn, .ca1, .ca2, .cb1, .cb2, .ftrk, .fhld, .ready,
    .valid
  );

  // model inputs 1 ps behind gf_seq: the model stops with $fatal on overlapping or unknown
  // phases, so the bench sees them first, counts them and parks the model in PD
  logic m_off = 1'b0;
  logic m_pd, m_rstb, m_clamp, m_arst, m_prst, m_s1, m_s2, m_sgn, m_ftrk, m_fhld;
  assign #0.001 {m_pd, m_rstb, m_clamp, m_arst, m_prst, m_s1, m_s2, m_sgn, m_ftrk, m_fhld} =
                {pd | m_off, rstb, clamp, arst, prst, s1, s2, sgn, ftrk, fhld};

  gf_channel_model u_model (
    .pd (m_pd), .rstb (m_rstb), .clamp (m_clamp), .arst (m_arst), .prst (m_prst), .s1 (m_s1),
    .s2 (m_s2), .sgn (m_sgn), .ftrk (m_ftrk), .fhld (m_fhld), .vout, .held
  );

  function logic [14:0] outs();
    return {rstb, clamp, arst, prst, s1, s2, sgn, ca1, ca2, cb1, cb2, ftrk, fhld, ready, valid};
  endfunction

  // ---- reference, from the tick table's text ----
  localparam int M_RESET = 0, M_WAKE = 1, M_IDLE = 2, M_FRAME = 3;
  localparam int SL_RESET = 0, SL_CLAMP = 1, SL_RELEASE = 2, SL_BEFORE = 3, SL_HIT = 4,
                 SL_AFTER = 5, SL_OUTPUT = 6;

  int          r_mode  = M_RESET;
  int          r_rel   = 0;               // clock edges since reset release
  int          r_k     = 0;               // running ticks, first = 1
  int          r_t     = 0;               // frame tick
  int          r_frame = 0;               // frames begun
  int          r_idle  = 0;               // idle ticks since the last frame
  bit          r_first;                   // first frame since reset, before its release tick
  bit          r_cbfree;                  // CMFB #2 free-running
  int          r_vleft;                   // VALID ticks left
  int          r_since_v;                 // ticks since VALID rose, -1 none
  bit          r_fhld;
  logic [14:0] e = SAFE;
  int          n_whole = 0;               // frames run from tick 0 to 337
  event        ref_tick;

  function int slot_of(input int t);
    if (t < 32)  return SL_RESET;
    if (t < 48)  return SL_CLAMP;
    if (t < 50)  return SL_RELEASE;
    if (t < 178) return SL_BEFORE;
    if (t < 194) return SL_HIT;
    if (t < 322) return SL_AFTER;
    return SL_OUTPUT;
  endfunction

  // a frame tick's own outputs (refresh under the frame's lock, FTRK's CMFB #2 period)
  function logic [14:0] frame_row(input int t);
    logic [14:0] o;
    int          sl, j;
    o  = SAFE;
    sl = slot_of(t);
    case (sl)
      SL_RESET: begin
        o[B_S1]  = 1'b1;                      // Cs emptied
        o[B_CA1] = (t % 4 == 1);
        o[B_CA2] = (t % 4 == 3);
      end
      SL_CLAMP: begin
        o[B_RSTB] = 1'b1;
        o[B_CA1]  = (t % 4 == 1) && (t < 44);
        o[B_CA2]  = (t % 4 == 3) && (t < 44);
      end
      SL_RELEASE: begin
        o[B_RSTB]  = 1'b1;
        o[B_CLAMP] = 1'b0;
        o[B_ARST]  = (t == 48);
      end
      SL_BEFORE, SL_AFTER: begin
        j = (sl == SL_BEFORE) ? (t - 50) % 16 : (t - 194) % 16;
        o[B_RSTB]  = 1'b1;
        o[B_CLAMP] = 1'b0;
        o[B_ARST]  = 1'b0;
        o[B_PRST]  = (j == 0);
        o[B_S1]    = (j >= 2) && (j <= 6);
        o[B_S2]    = (j >= 8) && (j <= 14);
        o[B_CA1]   = (j == 1);
        o[B_CA2]   = (j == 3);
      end
      SL_HIT: begin
        o[B_RSTB]  = 1'b1;
        o[B_CLAMP] = 1'b0;
        o[B_ARST]  = 1'b0;
      end
      default: begin
        o[B_RSTB]  = 1'b1;
        o[B_CLAMP] = 1'b0;
        o[B_ARST]  = 1'b0;
        o[B_FTRK]  = (t <= 329);
        o[B_CB1]   = (t == 322);
        o[B_CB2]   = (t == 324);
      end
    endcase
    o[B_SGN] = (t >= 178);
    return o;
  endfunction

  logic [14:0] row [0:337];
  initial for (int t = 0; t <= 337; t++) row[t] = frame_row(t);

  // outputs of this tick: the frame row, or wake and idle (pixel in reset, CMFB #1
  // free-running); refresh phase from the frame tick inside a frame, the running ticks outside
  function logic [14:0] ref_outputs();
    logic [14:0] o;
    int          p;
    if (r_mode == M_RESET) return SAFE;
    if (r_mode == M_FRAME) begin
      o = row[r_t];
      p = r_t % 4;
    end else begin
      o          = SAFE;
      p          = r_k % 4;
      o[B_CA1]   = (p == 1);
      o[B_CA2]   = (p == 3);
      o[B_READY] = (r_mode == M_IDLE);
    end
    if (r_cbfree && p == 1) o[B_CB1] = 1'b1;
    if (r_cbfree && p == 3) o[B_CB2] = 1'b1;
    o[B_FHLD]  = r_fhld;
    o[B_VALID] = (r_vleft > 0);
    return o;
  endfunction

  always @(posedge clk) begin
    if (pd !== 1'b0 || rst_n !== 1'b1) begin
      r_mode = M_RESET;
      r_rel  = 0;
    end else begin
      r_rel++;
      // synchroniser: leaves reset on the 2nd edge, runs from the 3rd
      if (r_rel == 3) begin
        r_mode    = M_WAKE;
        r_k       = 0;
        r_first   = 1'b1;
        r_cbfree  = 1'b1;
        r_vleft   = 0;
        r_since_v = -1;
        r_fhld    = 1'b1;                     // held from reset to the first frame's tick 321
      end
      if (r_rel >= 3) begin
        r_k++;
        if (r_vleft > 0) r_vleft--;
        if (r_since_v >= 0) r_since_v++;
        case (r_mode)
          M_WAKE: if (r_k == 77) begin
            r_mode = M_IDLE;                  // READY on the 79th edge after release
            r_idle = 1;
          end
          M_IDLE: if (start === 1'b1) begin
            r_mode = M_FRAME;
            r_t    = 0;
            r_frame++;
          end else r_idle++;
          M_FRAME: if (r_t == 337) begin
            r_mode = M_IDLE;
            r_idle = 1;
          end else r_t++;
          default: ;
        endcase
        if (r_mode == M_FRAME) begin
          if (r_t == 331) r_fhld = 1'b1;
          if (r_t == 321) r_fhld = 1'b0;
          if (r_t == 335) begin
            r_vleft   = 16;
            r_since_v = 0;
          end
          if (r_t == 48 && r_first) begin
            r_first  = 1'b0;
            r_cbfree = 1'b0;
          end
          if (r_t == 321) r_cbfree = 1'b0;
          if (r_t == 337) n_whole++;
        end
        if (r_since_v == 17) r_cbfree = 1'b1; // the tick after VALID falls
      end
    end
    e = ref_outputs();
    -> ref_tick;
  end

  // asynchronous reset of the reference
  bit rst_seen = 1'b0;
  always @(posedge pd or negedge rst_n) begin
    r_mode   = M_RESET;
    r_rel    = 0;
    e        = SAFE;
    rst_seen = 1'b1;
  end

  function automatic string where_now();
    string s;
    case (r_mode)
      M_RESET: s = "reset";
      M_WAKE:  s = $sformatf("wake tick %0d", r_k);
      M_IDLE:  s = $sformatf("idle tick %0d", r_idle);
      default: s = $sformatf("frame %0d tick %0d", r_frame, r_t);
    endcase
    return $sformatf("%s (%.4f us)", s, $realtime / 1000.0);
  endfunction

  function automatic void fail(input int id, input string detail);
    if (n_fail[id] == 0) first_at[id] = $sformatf("%s%s", where_now(), detail);
    n_fail[id]++;
  endfunction

  // ---- tick table and phase rules, sampled 2 ns after each clock edge ----
  logic [14:0] h [0:4];                   // h[0] this tick, h[n] n ticks before
  bit          hr[0:4];                   // a reset touched that tick
  int          n_ticks  = 0;
  bit          emptied  = 1'b0;           // S1 high in this frame's reset slot
  int          v_run    = 0;
  int          n_cb1_tr = 0, n_cb2_tr = 0;
  bit          r_frame_first = 1'b0;      // this frame is the first since reset

  always @(ref_tick)
    if (r_mode == M_FRAME && r_t == 0) r_frame_first = r_first;

  logic [14:0] ro, fa, pre;               // rose, fell (not by a reset), high in the 4 ticks before

  task tick_checks();
    logic [14:0] d;
    d = outs();
    h[4]  = h[3];
    h[3]  = h[2];
    h[2]  = h[1];
    h[1]  = h[0];
    h[0]  = d;
    hr[4] = hr[3];
    hr[3] = hr[2];
    hr[2] = hr[1];
    hr[1] = hr[0];
    hr[0] = rst_seen || pd !== 1'b0 || rst_n !== 1'b1;
    rst_seen = 1'b0;
    n_ticks++;

    // tick table, edge by edge
    if (d !== e)
      for (int b = 0; b < N_OUT; b++)
        if (d[b] !== e[b]) fail(F_TABLE + b, $sformatf(": got %b, table %b", d[b], e[b]));
    if ($isunknown(d)) return;
    // a reset raises FHLD as it drops FTRK, both at once: the gap rules are for clocked edges
    ro  = hr[0] ? 15'd0 : (h[0] & ~h[1]);
    fa  = hr[0] ? 15'd0 : (~h[0] & h[1]);
    pre = h[1] | h[2] | h[3] | h[4];

    // one tick with both low between S1 and S2, PRST and either, FTRK and FHLD, each refresh pair
    if ((ro[B_S2] && (h[0][B_S1] || h[1][B_S1])) || (ro[B_S1] && (h[0][B_S2] || h[1][B_S2])))
      fail(F_S12_GAP, "");
    if ((ro[B_S1] && (h[0][B_PRST] || h[1][B_PRST])) ||
        (ro[B_PRST] && (h[0][B_S1] || h[1][B_S1])))
      fail(F_PS1_GAP, "");
    if ((ro[B_S2] && (h[0][B_PRST] || h[1][B_PRST])) ||
        (ro[B_PRST] && (h[0][B_S2] || h[1][B_S2])))
      fail(F_PS2_GAP, "");
    if ((ro[B_FHLD] && (h[0][B_FTRK] || h[1][B_FTRK])) ||
        (ro[B_FTRK] && (h[0][B_FHLD] || h[1][B_FHLD])))
      fail(F_FA_GAP, "");
    if ((ro[B_CA2] && (h[0][B_CA1] || h[1][B_CA1])) || (ro[B_CA1] && (h[0][B_CA2] || h[1][B_CA2])))
      fail(F_CA_GAP, "");
    if ((ro[B_CB2] && (h[0][B_CB1] || h[1][B_CB1])) || (ro[B_CB1] && (h[0][B_CB2] || h[1][B_CB2])))
      fail(F_CB_GAP, "");

    // release order: CLAMP, then ARST one tick later
    if (fa[B_CLAMP] && !h[0][B_ARST]) fail(F_RELEASE, ": ARST already low when CLAMP falls");
    if (fa[B_ARST] && !(!h[1][B_CLAMP] && h[2][B_CLAMP]))
      fail(F_RELEASE, ": ARST falls, CLAMP did not fall one tick before");
    if (!h[1][B_CLAMP] && h[2][B_CLAMP] && !hr[1] && !hr[0] && !fa[B_ARST])
      fail(F_RELEASE, ": CLAMP fell, ARST did not follow one tick later");

    // S1: Cs emptied in the reset slot, and each sample's S1 off a tick before its S2. gf_seq has
    // one S1; the bottom-plate order inside it (VCM side open before the X side) is a local delay
    // in gf_acc, measured by the transistor benches, not here.
    if (h[0][B_READY] || hr[0]) emptied = 1'b0;
    if (h[0][B_S1] && !h[0][B_RSTB] && h[0][B_CLAMP] && h[0][B_ARST]) emptied = 1'b1;
    if (fa[B_CLAMP]) begin
      if (!emptied) fail(F_CS_EMPTY, ": CLAMP falls, S1 was not high in the reset slot");
      emptied = 1'b0;
    end
    if (ro[B_S2] && !(h[2][B_S1] && !h[1][B_S1]))
      fail(F_S1_S2, ": S2 rises, S1 did not fall one tick before");

    // PRST: Cs's plates at VCM on tick 0 of every sample, two ticks before its S1
    if (ro[B_S1] && h[0][B_RSTB] && !(h[2][B_PRST] && !h[1][B_PRST]))
      fail(F_PRST_S1, ": S1 rises in a sample, PRST not high two ticks before");

    // CMFB refresh: quiet 4 ticks before S2, FTRK and the release fall
    if (fa[B_S2] && (pre[B_CA1] || pre[B_CA2])) fail(F_CA_S2, "");
    if (fa[B_FTRK] && (pre[B_CA1] || pre[B_CA2])) fail(F_CA_FTRK, "");
    if ((fa[B_CLAMP] || fa[B_ARST]) && (pre[B_CA1] || pre[B_CA2])) fail(F_CA_REL, "");
    if (fa[B_FTRK] && (pre[B_CB1] || pre[B_CB2])) fail(F_CB_FTRK, "");
    // CMFB #1 frozen: release, hit and output slots, and outside CLAMP or S1. The gap tick
    // after PRST (j = 1) counts as S1's, since CA1 refreshes there.
    if (h[0][B_CA1] || h[0][B_CA2]) begin
      if (r_mode == M_FRAME && ((r_t >= 44 && r_t < 50) || (r_t >= 178 && r_t < 194) ||
                                r_t >= 322))
        fail(F_CA_FROZEN, ": in a frozen slot");
      if (!h[0][B_CLAMP] && !h[0][B_S1] && !h[1][B_PRST])
        fail(F_CA_FROZEN, ": with CLAMP and S1 low");
    end
    // CMFB #2 frozen: under FHLD while VALID is high and one tick more, ticks 326..337, and
    // the first frame after reset from its release tick to its FTRK
    if (h[0][B_CB1] || h[0][B_CB2]) begin
      if (h[0][B_VALID] || h[1][B_VALID]) fail(F_CB_FROZEN, ": while VALID");
      if (r_mode == M_FRAME && r_t >= 326) fail(F_CB_FROZEN, ": after FTRK's period");
      if (r_mode == M_FRAME && r_t >= 48 && r_t < 322 && r_frame_first)
        fail(F_CB_FROZEN, ": first frame after its release tick");
    end
    // CMFB #2: one whole period while FTRK is high
    if (ro[B_FTRK]) begin
      n_cb1_tr = 0;
      n_cb2_tr = 0;
    end
    if (h[0][B_FTRK]) begin
      if (ro[B_CB1]) n_cb1_tr++;
      if (ro[B_CB2]) n_cb2_tr++;
    end
    if (fa[B_FTRK] && (n_cb1_tr != 1 || n_cb2_tr != 1))
      fail(F_CB_PERIOD, $sformatf(": %0d CB1 and %0d CB2 pulses under FTRK", n_cb1_tr, n_cb2_tr));

    // VALID: 16 ticks from tick 335, under FHLD
    if (ro[B_VALID]) begin
      if (!(r_mode == M_FRAME && r_t == 335)) fail(F_V_START, "");
      v_run = 0;
    end
    if (h[0][B_VALID]) begin
      v_run++;
      if (!h[0][B_FHLD]) fail(F_V_FHLD, "");
    end
    if (fa[B_VALID] && v_run != 16) fail(F_V_LEN, $sformatf(": %0d ticks", v_run));
  endtask

  int n_cycles = 0;
  always @(posedge clk) begin
    n_cycles++;
    if (n_cycles > MAX_CYCLES) $fatal(1, "gf_seq_tb: time-out after %0d clock cycles", MAX_CYCLES);
    #2 tick_checks();
  end

  // ---- continuous: overlaps, and outputs moving between clock edges ----
  realtime t_edge = -1.0, t_rst = -1.0;
  always @(posedge clk) t_edge = $realtime;
  always @(posedge pd or negedge rst_n) t_rst = $realtime;

  always @(s1, s2)     if (s1 === 1'b1 && s2 === 1'b1)     fail(F_S12_OVL, "");
  always @(prst, s1)   if (prst === 1'b1 && s1 === 1'b1)   fail(F_PS1_OVL, "");
  always @(prst, s2)   if (prst === 1'b1 && s2 === 1'b1)   fail(F_PS2_OVL, "");
  always @(ftrk, fhld) if (ftrk === 1'b1 && fhld === 1'b1) fail(F_FA_OVL, "");

  logic [8:0] ph_in;
  always @(pd, rstb, clamp, arst, prst, s1, s2, sgn, ftrk, fhld) begin
    ph_in = {rstb, clamp, arst, prst, s1, s2, sgn, ftrk, fhld};
    if (pd === 1'b0 && !m_off && ($isunknown(ph_in) || (s1 && s2) || (prst && (s1 || s2)) ||
                                  (ftrk && fhld))) begin
      m_off = 1'b1;
      fail(F_MODEL_OFF, $sformatf(": phases %b", ph_in));
    end
  end
  always @(ca1, ca2)   if (ca1 === 1'b1 && ca2 === 1'b1)   fail(F_CA_OVL, "");
  always @(cb1, cb2)   if (cb1 === 1'b1 && cb2 === 1'b1)   fail(F_CB_OVL, "");

  logic [14:0] d_last = 'x;
  always @(rstb, clamp, arst, prst, s1, s2, sgn, ca1, ca2, cb1, cb2, ftrk, fhld, ready,
           valid) begin
    if (!$isunknown(d_last) && $realtime != t_edge && $realtime != t_rst)
      fail(F_BETWEEN, $sformatf(": %b to %b", d_last, outs()));
    d_last = outs();
  end

  // ---- power-down and reset, asynchronous ----
  int      n_pd = 0, n_rst = 0;
  realtime t_rel = 0.0, lat_max = 0.0;
  bit      rel_wait = 1'b0;

  always @(posedge ready) if (rel_wait) begin
    rel_wait = 1'b0;
    if ($realtime - t_rel > lat_max) lat_max = $realtime - t_rel;
  end

  // safe state through PD or rst_n
  always @(posedge clk) if (pd === 1'b1 || rst_n === 1'b0) #2
    if (outs() !== SAFE) fail(F_PD_HELD + (rst_n === 1'b0 ? 4 : 0), $sformatf(": %b", outs()));

  // assert off ns after this clock edge; the safe state must hold before the next edge
  task automatic reset_assert(input bit by_pd, input real off);
    #(off);
    if (by_pd) begin
      pd = 1'b1;
      n_pd++;
    end else begin
      rst_n = 1'b0;
      n_rst++;
    end
    #1;
    if (outs() !== SAFE) fail(F_PD_NOW + (by_pd ? 0 : 4), $sformatf(": %b", outs()));
    start = 1'b0;
  endtask

  // release off ns after the hold-th edge; READY by 5.0 us, START pulsed at 5.00 us accepted
  task automatic reset_release(input bit by_pd, input int hold, input real off);
    int src;
    src = by_pd ? 0 : 4;
    repeat (hold) @(posedge clk);
    #(off);
    if (by_pd) pd = 1'b0;
    else       rst_n = 1'b1;
    t_rel    = $realtime;
    rel_wait = 1'b1;
    #(T_START_NS);
    if (ready !== 1'b1) fail(F_PD_READY + src, "");
    start = 1'b1;
    #(TICK);
    start = 1'b0;
    #1;
    if (r_mode != M_FRAME) $fatal(1, "gf_seq_tb: reference did not take START at %t", $realtime);
    if (ready !== 1'b0) fail(F_PD_START + src, "");
  endtask

  // ---- stimulus helpers, on the reference's ticks ----
  task automatic to_frame_tick(input int t);
    for (int n = 0; n < 1000; n++) begin
      @(ref_tick);
      if (r_mode == M_FRAME && r_t == t) return;
    end
    $fatal(1, "gf_seq_tb: frame tick %0d not reached", t);
  endtask

  task automatic to_idle_tick(input int n_idle);
    for (int n = 0; n < 1000; n++) begin
      @(ref_tick);
      if (r_mode == M_IDLE && r_idle == n_idle) return;
    end
    $fatal(1, "gf_seq_tb: idle tick %0d not reached", n_idle);
  endtask

  task automatic to_wake_tick(input int k);
    for (int n = 0; n < 1000; n++) begin
      @(ref_tick);
      if ((r_mode == M_WAKE || r_mode == M_IDLE) && r_k == k) return;
    end
    $fatal(1, "gf_seq_tb: wake tick %0d not reached", k);
  endtask

  task automatic pulse_start(input real off);
    #(off);
    start = 1'b1;
    #(TICK);
    start = 1'b0;
  endtask

  // ---- one event end to end, against the model's closed form ----
  real v_event = 0.0, v_expect = 0.0, v_dark = 0.0, v_ped = 0.0;

  task automatic read_frame(input bit with_event);
    v_ped = 1e-3 * (u_model.a_fa * u_model.ped_acc_mv + u_model.ped_fa_mv);
    if (held !== 1'b1) begin
      fail(with_event ? F_EVENT : F_DARK, ": output not held");
      return;
    end
    if (with_event) begin
      v_event  = vout;
      v_expect = 1e-6 * u_model.cg_uv_e() * Q_EVENT_E + v_ped;
      if ($abs(v_event - v_expect) > 1e-2 * EVENT_TOL_PCT * (v_expect - v_ped))
        fail(F_EVENT, $sformatf(": %.4f mV, closed form %.4f mV", 1e3 * v_event, 1e3 * v_expect));
    end else begin
      v_dark = vout;
      // no charge: the pedestal to rounding
      if ($abs(v_dark - v_ped) > 1e-6)
        fail(F_DARK, $sformatf(": %.4f mV, pedestal %.4f mV", 1e3 * v_dark, 1e3 * v_ped));
    end
  endtask

  // ---- run ----
  function automatic int gap_of(input int g);
    case (g)
      0: return 2;
      1: return 3;
      2: return 13;                       // VALID falls on tick 0
      3: return 14;                       // CMFB #2 resumes on tick 0
      4: return 15;                       // CMFB #2 resumes in idle
      default: return 40;
    endcase
  endfunction

  // ticks of a frame that get a PD or rst_n: each slot's edges, every tick of the first before-
  // sample and of the last after-sample, every tick of the output slot
  int cases [$];
  initial begin
    cases = '{0, 15, 31, 32, 43, 44, 47, 48, 49};
    for (int t = 50; t <= 65; t++) cases.push_back(t);
    cases.push_back(177);
    cases.push_back(178);
    cases.push_back(180);
    cases.push_back(193);
    for (int t = 306; t <= 337; t++) cases.push_back(t);
  end

  // PD or rst_n in those ticks, then in the next frame's VALID window, in the synchroniser, in
  // wake and in idle
  task automatic reset_everywhere(input bit by_pd);
    int f0, t;
    for (int i = 0; i < cases.size(); i++) begin
      t = cases[i];
      if (i > 0) to_frame_tick(t);
      else if (!(r_mode == M_FRAME && r_t == 0)) $fatal(1, "gf_seq_tb: not at a frame's tick 0");
      reset_assert(by_pd, 3.0 + real'((t * (by_pd ? 13 : 17)) % 56));
      reset_release(by_pd, 1 + t % 4, 4.0 + real'((t * (by_pd ? 29 : 31)) % 55));
    end
    #5 start = 1'b1;
    f0 = r_frame;
    while (r_frame == f0) @(ref_tick);
    to_frame_tick(5);                     // VALID and FHLD high from the frame before
    reset_assert(by_pd, 45.0);
    @(posedge clk);
    #30;
    if (by_pd) pd = 1'b0;
    else       rst_n = 1'b1;
    @(posedge clk);                       // one edge into the synchroniser
    reset_assert(by_pd, 12.0);
    @(posedge clk);
    #25;
    if (by_pd) pd = 1'b0;
    else       rst_n = 1'b1;
    to_wake_tick(10);
    reset_assert(by_pd, 33.0);
    @(posedge clk);
    #8;
    if (by_pd) pd = 1'b0;
    else       rst_n = 1'b1;
    to_wake_tick(77);                     // READY just up
    reset_assert(by_pd, 50.0);
    reset_release(by_pd, 3, 14.0);
    to_idle_tick(30);
    reset_assert(by_pd, 27.0);
    reset_release(by_pd, 5, 6.0);
  endtask

  initial begin
    name_of[F_TABLE + B_RSTB]  = "tick_table.rstb";
    name_of[F_TABLE + B_CLAMP] = "tick_table.clamp";
    name_of[F_TABLE + B_ARST]  = "tick_table.arst";
    name_of[F_TABLE + B_PRST]  = "tick_table.prst";
    name_of[F_TABLE + B_S1]    = "tick_table.s1";
    name_of[F_TABLE + B_S2]    = "tick_table.s2";
    name_of[F_TABLE + B_SGN]   = "tick_table.sgn";
    name_of[F_TABLE + B_CA1]   = "tick_table.ca1";
    name_of[F_TABLE + B_CA2]   = "tick_table.ca2";
    name_of[F_TABLE + B_CB1]   = "tick_table.cb1";
    name_of[F_TABLE + B_CB2]   = "tick_table.cb2";
    name_of[F_TABLE + B_FTRK]  = "tick_table.ftrk";
    name_of[F_TABLE + B_FHLD]  = "tick_table.fhld";
    name_of[F_TABLE + B_READY] = "tick_table.ready";
    name_of[F_TABLE + B_VALID] = "tick_table.valid";
    name_of[F_BETWEEN]   = "output_between_clock_edges";
    name_of[F_S12_OVL]   = "s1_s2_overlap";
    name_of[F_S12_GAP]   = "s1_s2_no_gap_tick";
    name_of[F_PS1_OVL]   = "prst_s1_overlap";
    name_of[F_PS1_GAP]   = "prst_s1_no_gap_tick";
    name_of[F_PS2_OVL]   = "prst_s2_overlap";
    name_of[F_PS2_GAP]   = "prst_s2_no_gap_tick";
    name_of[F_FA_OVL]    = "ftrk_fhld_overlap";
    name_of[F_FA_GAP]    = "ftrk_fhld_no_gap_tick";
    name_of[F_CA_OVL]    = "ca1_ca2_overlap";
    name_of[F_CA_GAP]    = "ca1_ca2_no_gap_tick";
    name_of[F_CB_OVL]    = "cb1_cb2_overlap";
    name_of[F_CB_GAP]    = "cb1_cb2_no_gap_tick";
    name_of[F_RELEASE]   = "release_order";
    name_of[F_CS_EMPTY]  = "cs_not_emptied_in_reset";
    name_of[F_S1_S2]     = "s1_fall_before_s2";
    name_of[F_PRST_S1]   = "sample_s1_without_prst";
    name_of[F_CA_S2]     = "cmfb1_refresh_near_s2_fall";
    name_of[F_CA_FTRK]   = "cmfb1_refresh_near_ftrk_fall";
    name_of[F_CA_REL]    = "cmfb1_refresh_near_release";
    name_of[F_CA_FROZEN] = "cmfb1_refresh_when_frozen";
    name_of[F_CB_FTRK]   = "cmfb2_refresh_near_ftrk_fall";
    name_of[F_CB_FROZEN] = "cmfb2_refresh_when_frozen";
    name_of[F_CB_PERIOD] = "cmfb2_period_under_ftrk";
    name_of[F_V_START]   = "valid_start";
    name_of[F_V_LEN]     = "valid_length";
    name_of[F_V_FHLD]    = "valid_without_fhld";
    name_of[F_PD_NOW]       = "pd_safe_state_at_once";
    name_of[F_PD_HELD]      = "pd_safe_state_held";
    name_of[F_PD_READY]     = "pd_ready_after_5us";
    name_of[F_PD_START]     = "pd_start_at_5us_missed";
    name_of[F_PD_NOW + 4]   = "rst_safe_state_at_once";
    name_of[F_PD_HELD + 4]  = "rst_safe_state_held";
    name_of[F_PD_READY + 4] = "rst_ready_after_5us";
    name_of[F_PD_START + 4] = "rst_start_at_5us_missed";
    name_of[F_EVENT]     = "event_2000e_output";
    name_of[F_DARK]      = "dark_frame_output";
    name_of[F_MODEL_OFF] = "model_parked_on_bad_phases";
    for (int i = 0; i < N_CHECKS; i++) n_fail[i] = 0;
    if (!$test$plusargs("noise=0")) $fatal(1, "gf_seq_tb: run with +noise=0 (the event check is noise-free)");
    for (int i = 0; i < 5; i++) begin
      h[i]  = SAFE;
      hr[i] = 1'b1;
    end

    // power-up under PD, released near 1 us. Assign PD before the first edge, not by a
    // declaration initialiser: that makes no event, gf_seq's reset then waits for the first
    // edge, and its else branch there can set a register missing from the reset branch.
    #1 pd = 1'b1;
    n_pd = 1;
    reset_release(1'b1, 16, 17.0);

    // back to back, START held; a 2000 e event in frame 2's hit slot, frames 1 and 3 dark
    #5 start = 1'b1;
    for (int f = 1; f <= 3; f++) begin
      if (f == 2) begin
        to_frame_tick(T_EVENT);
        #(TICK / 2.0) u_model.collect(Q_EVENT_E);
      end
      to_frame_tick(336);                 // VALID: the ADC's read
      #10;
      if (r_frame != f) $fatal(1, "gf_seq_tb: frame %0d read in frame %0d", f, r_frame);
      read_frame(f == 2);
    end
    while (r_frame < 4) @(ref_tick);
    to_frame_tick(10);
    #7 start = 1'b0;

    // START during a frame, and over its last edge only: ignored
    to_frame_tick(100);
    pulse_start(20.0);
    to_frame_tick(337);
    pulse_start(40.0);
    #2;
    if (r_mode != M_IDLE) $fatal(1, "gf_seq_tb: reference took START over tick 337's edge");

    // idle ticks between frames: 1, then each of gap_of()
    pulse_start(11.0);
    for (int g = 0; g < 6; g++) begin
      to_frame_tick(300);
      to_idle_tick(gap_of(g));
      pulse_start(9.0 + 5.0 * g);
    end

    reset_everywhere(1'b1);
    reset_everywhere(1'b0);

    // two more frames back to back, to the end of the second's VALID
    #5 start = 1'b1;
    to_frame_tick(0);
    to_frame_tick(0);
    #5 start = 1'b0;
    to_idle_tick(20);

    report();
    $finish;
  end

  // ---- figures ----
  task automatic report();
    int n;
    n = 0;
    for (int i = 0; i < N_CHECKS; i++)
      if (n_fail[i] != 0) begin
        n++;
        $display("failed %s: count %0d, first at %s", name_of[i], n_fail[i], first_at[i]);
      end
    $display("frames_whole = %0d", n_whole);
    $display("ticks_checked = %0d", n_ticks);
    $display("pd_cases = %0d", n_pd);
    $display("rst_cases = %0d", n_rst);
    $display("ready_after_release_max_us = %.4f", lat_max / 1000.0);
    $display("event_out_mv = %.4f", 1e3 * v_event);
    $display("event_expect_mv = %.4f", 1e3 * v_expect);
    $display("event_err_pct = %.4f", 1e2 * (v_event - v_expect) / (v_expect - v_ped));
    $display("dark_out_mv = %.4f", 1e3 * v_dark);
    $display("failures = %0d", n);
  endtask

endmodule

`default_nettype wire
