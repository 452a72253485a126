// gf_seq reset test: every output known on every clock edge, from reset through two frames.
`timescale 1ns/1ps
`default_nettype none

module gf_seq_reset_tb;

  localparam real TICK    = 62.5;           // ns, 16 MHz
  localparam int  N_HOLD  = 8;              // rising edges in reset
  // synchroniser 2, wake 77, START taken on the 78th running edge, two whole frames of 339
  // ticks and 20 ticks of the third
  localparam int  N_AFTER = 2 + 78 + 2 * 339 + 20;

  localparam int N_OUT = 15;
  string out_name [N_OUT] = '{"valid", "ready", "fhld", "ftrk", "cb2", "cb1", "ca2", "ca1",
                              "sgn", "s2", "s1", "prst", "arst", "clamp", "rstb"};

  // inputs driven from power-up; START held, so frames run back to back
  logic clk   = 1'b0;
  logic start = 1'b1;
  logic a_rst_n = 1'b1;                     // run rst_n: pd held 0
  logic b_pd    = 1'b0;                     // run pd: rst_n held 1
  always #(TICK / 2.0) clk = ~clk;

  wire logic [14:0] qa, qb;

  gf_seq u_rst (
    .clk, .rst_n (a_rst_n), .pd (1'b0), .start,
    .rstb (qa[14]), .clamp (qa[13]), .arst (qa[12]), .prst (qa[11]), .s1 (qa[10]), .s2 (qa[9]),
    .sgn (qa[8]), .ca1 (qa[7]), .ca2 (qa[6]), .cb1 (qa[5]), .cb2 (qa[4]), .ftrk (qa[3]),
    .fhld (qa[2]), .ready (qa[1]), .valid (qa[0])
  );

  gf_seq u_pd (
    .clk, .rst_n (1'b1), .pd (b_pd), .start,
    .rstb (qb[14]), .clamp (qb[13]), .arst (qb[12]), .prst (qb[11]), .s1 (qb[10]), .s2 (qb[9]),
    .sgn (qb[8]), .ca1 (qb[7]), .ca2 (qb[6]), .cb1 (qb[5]), .cb2 (qb[4]), .ftrk (qb[3]),
    .fhld (qb[2]), .ready (qb[1]), .valid (qb[0])
  );

  // gf_seq's own registers: Icarus takes the else branch of an if on X and the default of a
  // case on X, so a state register missing from reset can leave every output known
  localparam int N_REG = 7;
  string reg_name [N_REG] = '{"sync", "mode", "t", "ph", "vcnt", "released", "cb_run"};

  string   run_name [2] = '{"rst_n", "pd"};
  int      n_xr    [2][N_REG];
  realtime first_xr[2][N_REG];
  int      n_x     [2][N_OUT];
  realtime first_x [2][N_OUT];
  int      n_edges = 0;
  int      n_frames[2];
  bit      checking = 1'b0;
  logic    ready_last[2];

  // bit by bit, on a copy: Icarus 13's $isunknown of a concatenation reads 1 for known bits
  task automatic check_run(input int r, input logic [14:0] q);
    logic [14:0] v;
    v = q;
    for (int b = 0; b < N_OUT; b++)
      if (v[b] !== 1'b0 && v[b] !== 1'b1) begin
        if (n_x[r][b] == 0) first_x[r][b] = $realtime;
        n_x[r][b]++;
      end
    if (ready_last[r] === 1'b1 && v[1] === 1'b0) n_frames[r]++;
    ready_last[r] = v[1];
  endtask

  task automatic check_reg(input int r, input int k, input logic [8:0] q);
    logic [8:0] v;
    v = q;
    if ((^v) !== 1'b0 && (^v) !== 1'b1) begin
      if (n_xr[r][k] == 0) first_xr[r][k] = $realtime;
      n_xr[r][k]++;
    end
  endtask

  // both clock edges, 1 ns after
  always @(clk) if (checking) begin
    #1;
    n_edges++;
    check_run(0, qa);
    check_run(1, qb);
    check_reg(0, 0, 9'(u_rst.sync));
    check_reg(0, 1, 9'(u_rst.mode));
    check_reg(0, 2, u_rst.t);
    check_reg(0, 3, 9'(u_rst.ph));
    check_reg(0, 4, 9'(u_rst.vcnt));
    check_reg(0, 5, 9'(u_rst.released));
    check_reg(0, 6, 9'(u_rst.cb_run));
    check_reg(1, 0, 9'(u_pd.sync));
    check_reg(1, 1, 9'(u_pd.mode));
    check_reg(1, 2, u_pd.t);
    check_reg(1, 3, 9'(u_pd.ph));
    check_reg(1, 4, 9'(u_pd.vcnt));
    check_reg(1, 5, 9'(u_pd.released));
    check_reg(1, 6, 9'(u_pd.cb_run));
  end

  initial begin
    int total, total_reg;
    for (int r = 0; r < 2; r++) begin
      n_frames[r]   = 0;
      ready_last[r] = 1'bx;
      for (int b = 0; b < N_OUT; b++) n_x[r][b] = 0;
      for (int k = 0; k < N_REG; k++) n_xr[r][k] = 0;
    end
    // reset asserted before the first clock edge, from every register unknown
    #10;
    a_rst_n  = 1'b0;
    b_pd     = 1'b1;
    checking = 1'b1;
    repeat (N_HOLD) @(posedge clk);
    #20;
    a_rst_n = 1'b1;
    b_pd    = 1'b0;
    repeat (N_AFTER) @(posedge clk);
    #2;
    checking = 1'b0;

    total_reg = 0;
    for (int r = 0; r < 2; r++)
      for (int k = 0; k < N_REG; k++)
        if (n_xr[r][k] != 0) begin
          $display("unknown register %s in the %s run: %0d clock edges, first at %.4f us",
                   reg_name[k], run_name[r], n_xr[r][k], first_xr[r][k] / 1000.0);
          total_reg += n_xr[r][k];
        end
    total = 0;
    for (int r = 0; r < 2; r++)
      for (int b = N_OUT - 1; b >= 0; b--)
        if (n_x[r][b] != 0) begin
          $display("unknown %s in the %s run: %0d clock edges, first at %.4f us", out_name[b],
                   run_name[r], n_x[r][b], first_x[r][b] / 1000.0);
          total += n_x[r][b];
        end
    // frames begun: the first two must have run whole
    for (int r = 0; r < 2; r++)
      if (n_frames[r] < 3)
        $fatal(1, "gf_seq_reset_tb: %s run began %0d frames of 3: two whole frames not run",
               run_name[r], n_frames[r]);
    $display("edges_checked = %0d", n_edges);
    $display("frames_begun = %0d", n_frames[0] < n_frames[1] ? n_frames[0] : n_frames[1]);
    $display("x_state = %0d", total_reg);
    $display("x_outputs = %0d", total);
    $finish;
  end

endmodule

`default_nettype wire
