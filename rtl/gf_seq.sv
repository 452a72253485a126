// gf_seq: the CMS frame sequencer; one tick = one 16 MHz clock (tick table: docs/datasheet.md).
`timescale 1ns/1ps
`default_nettype none

module gf_seq (
  input  wire logic clk,
  input  wire logic rst_n,   // asynchronous reset, active low
  input  wire logic pd,      // power-down, asynchronous, active high
  input  wire logic start,   // frame request, sampled while ready = 1
  output logic      rstb,    // pixel reset, active low
  output logic      clamp,
  output logic      arst,
  output logic      prst,    // plate reset: Cs to VCM before S1
  output logic      s1,
  output logic      s2,
  output logic      sgn,
  output logic      ca1,
  output logic      ca2,
  output logic      cb1,
  output logic      cb2,
  output logic      ftrk,
  output logic      fhld,
  output logic      ready,
  output logic      valid
);

  // ---- frame constants (ticks) ----
  localparam int unsigned WAKE_TICKS = 77;   // ready by 5.0 us, synchroniser included
  localparam int unsigned T_CLAMP    = 32;   // reset 0..31
  localparam int unsigned T_REL      = 48;   // clamp 32..47; clamp falls at 48
  localparam int unsigned T_AREL     = 49;   // arst falls at 49
  localparam int unsigned T_SAMP     = 50;   // first sample; slots of 16 ticks from here
  localparam int unsigned T_CA_END   = 44;   // ca free-runs in t < 44 of a frame
  localparam int unsigned T_HIT      = 178;  // hit slot 178..193; sgn rises here
  localparam int unsigned T_AFTER    = 194;  // after samples 194..321
  localparam int unsigned T_OUT      = 322;  // output slot 322..337; ftrk 322..329
  localparam int unsigned T_FTRK_END = 330;  // ftrk falls
  localparam int unsigned T_FHLD     = 331;  // fhld rises
  localparam int unsigned T_VALID    = 335;  // valid rises, 4 ticks after fhld
  localparam int unsigned T_LAST     = 337;  // last tick of a frame
  localparam int unsigned VALID_TICKS = 16;  // read time, 1 us

  typedef enum logic [1:0] {WAKE = 2'd0, IDLE = 2'd1, FRAME = 2'd2} mode_t;

  // ---- reset: asserted at once by pd or rst_n, released on the clock ----
  logic       areset_n;
  logic [1:0] sync;
  logic       srst_n;
  assign areset_n = rst_n & ~pd;
  always_ff @(posedge clk or negedge areset_n)
    if (!areset_n) sync <= 2'b00;
    else           sync <= {sync[0], 1'b1};
  assign srst_n = sync[1];

  // ---- state ----
  mode_t      mode, mode_n;
  logic [8:0] t, t_n;          // wake count or frame tick
  logic [1:0] ph, ph_n;        // free-running refresh phase
  logic [4:0] vcnt, vcnt_n;    // valid read-time count (17 .. 1)
  logic       released, released_n;  // the first frame has passed its release tick
  logic       cb_run, cb_run_n;      // CMFB #2 free-running

  // next state
  always_comb begin
    mode_n = mode;
    t_n    = t;
    case (mode)
      WAKE:  if (t == 9'(WAKE_TICKS - 1)) begin mode_n = IDLE;  t_n = '0; end
             else                                                t_n = t + 9'd1;
      IDLE:  if (start)                   begin mode_n = FRAME; t_n = '0; end
      FRAME: if (t == 9'(T_LAST))         begin mode_n = IDLE;  t_n = '0; end
             else                                                t_n = t + 9'd1;
      default:                            begin mode_n = WAKE;  t_n = '0; end
    endcase
  end

  // decode of the next tick
  logic       in_frame;
  logic [8:0] u;               // t_n - T_SAMP
  logic [3:0] j;               // tick within a sample
  logic       samp;            // in a before or after sample
  assign in_frame = (mode_n == FRAME);
  assign u        = t_n - 9'(T_SAMP);
  assign j        = u[3:0];
  assign samp     = in_frame && (t_n >= 9'(T_SAMP)) && (t_n < 9'(T_OUT)) &&
                    !((t_n >= 9'(T_HIT)) && (t_n < 9'(T_AFTER)));
  assign ph_n     = ph + 2'd1;

  always_comb begin
    // valid: high while vcnt >= 2, i.e. 16 ticks from t = 335; vcnt = 1 marks the tick it falls
    if (in_frame && t_n == 9'(T_VALID)) vcnt_n = 5'(VALID_TICKS + 1);
    else if (vcnt != '0)                vcnt_n = vcnt - 5'd1;
    else                                vcnt_n = '0;
    // first release seen
    released_n = released | (in_frame && t_n == 9'(T_REL));
    // CMFB #2 free-running flag
    cb_run_n = cb_run;
    if (vcnt == 5'd1)                                        cb_run_n = 1'b1; // tick after valid falls
    else if (in_frame && t_n == 9'(T_OUT - 1))               cb_run_n = 1'b0; // tick before ftrk
    else if (in_frame && t_n == 9'(T_REL) && !released)     cb_run_n = 1'b0; // first release
  end

  logic ca_free;
  assign ca_free = !in_frame || (t_n < 9'(T_CA_END));
  // refresh phase: free-running outside frames, locked to the frame's tick inside one (phase 1 at
  // t = 1 mod 4, phase 2 at t = 3 mod 4), so every frame's reset and hold see the same refresh
  // edges; a free-running phase moved the pedestal frame to frame (design notes)
  logic [1:0] rph;
  assign rph = in_frame ? (t_n[1:0] + 2'd3) : ph_n;

  always_ff @(posedge clk or negedge srst_n) begin
    if (!srst_n) begin
      mode     <= WAKE;
      t        <= '0;
      ph       <= 2'd3;   // first running tick: ph = 0, phase 1
      vcnt     <= '0;
      released <= 1'b0;
      cb_run   <= 1'b1;
      rstb     <= 1'b0;
      clamp    <= 1'b1;
      arst     <= 1'b1;
      prst     <= 1'b0;
      s1       <= 1'b0;
      s2       <= 1'b0;
      sgn      <= 1'b0;
      ca1      <= 1'b0;
      ca2      <= 1'b0;
      cb1      <= 1'b0;
      cb2      <= 1'b0;
      ftrk     <= 1'b0;
      fhld     <= 1'b1;   // flip-around parked in hold: OTA #2 never runs open loop
      ready    <= 1'b0;
      valid    <= 1'b0;
    end else begin
      mode     <= mode_n;
      t        <= t_n;
      ph       <= ph_n;
      vcnt     <= vcnt_n;
      released <= released_n;
      cb_run   <= cb_run_n;
      rstb     <= in_frame && (t_n >= 9'(T_CLAMP));
      clamp    <= !in_frame || (t_n < 9'(T_REL));
      arst     <= !in_frame || (t_n < 9'(T_AREL));
      // tick 0 of a sample resets Cs's plates to VCM, tick 1 is the gap, S1 holds ticks 2-6
      prst     <= samp && (j == 4'd0);
      s1       <= (samp && (j >= 4'd2) && (j <= 4'd6)) || (in_frame && (t_n < 9'(T_CLAMP)));
      s2       <= samp && (j >= 4'd8) && (j <= 4'd14);
      sgn      <= in_frame && (t_n >= 9'(T_HIT));
      ca1      <= (ca_free && rph == 2'd0) || (samp && j == 4'd1);
      ca2      <= (ca_free && rph == 2'd2) || (samp && j == 4'd3);
      cb1      <= (cb_run_n && rph == 2'd0) || (in_frame && t_n == 9'(T_OUT));
      cb2      <= (cb_run_n && rph == 2'd2) || (in_frame && t_n == 9'(T_OUT + 2));
      ftrk     <= in_frame && (t_n >= 9'(T_OUT)) && (t_n < 9'(T_FTRK_END));
      if (in_frame && t_n == 9'(T_FHLD))        fhld <= 1'b1;
      else if (in_frame && t_n == 9'(T_OUT - 1)) fhld <= 1'b0;
      ready    <= (mode_n == IDLE);
      valid    <= (vcnt_n >= 5'd2);
    end
  end

endmodule

`default_nettype wire
