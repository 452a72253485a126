// tb_model: gf_seq driving N_CH channel models, frames back to back; one held output a frame.
`timescale 1ns/1ps
`default_nettype none

module tb_model #(
  parameter int N_CH = 1      // channels on one sequencer, as the imager's columns
);

  localparam real TICK_NS  = 62.5;
  localparam int  FRAME_TK = 339;   // frame period with START held, ticks
  localparam int  T_CLREL  = 48;    // clamp's fall, tick
  localparam int  T0_EDGE  = 80;    // first frame's tick 0, clock edges after PD

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic pd;
  logic start = 1'b1;
  logic rstb, clamp, arst, prst, s1, s2, sgn, ca1, ca2, cb1, cb2, ftrk, fhld, ready, valid;

  gf_seq u_seq (
    .clk, .rst_n, .pd, .start,
    .rstb, .clamp, .arst, .prst, .s1, .s2, .sgn, .ca1, .ca2, .cb1, .cb2, .ftrk, .fhld, .ready,
    .valid
  );

  // 16 MHz clock, first rise at 31.76 ns (bench/seq.spice)
  initial begin
    #31.76;
    forever begin
      clk = 1'b1;
      #31.25 clk = 1'b0;
      #31.25;
    end
  end

  // PD from time 0, released at 1 us; set, not initialised, so that gf_seq sees its edge
  initial begin
    pd = 1'b1;
    #1000 pd = 1'b0;
  end

  // ---- events: FRAME TICK ELECTRONS [CHANNEL] a line ----
  int    ev_frame[$];
  real   ev_tick[$];
  real   ev_e[$];
  int    ev_ch[$];
  int    n_frames = 0;
  bit    events_read = 1'b0;
  real   t_in_tick = 10.0;   // centroid of the benches' 20 ns charge ramp
  string out_name;
  int    fo = 0;

  function automatic bit is_int(input string s);
    if (s.len() == 0) return 1'b0;
    for (int i = 0; i < s.len(); i++) if (s[i] < "0" || s[i] > "9") return 1'b0;
    return 1'b1;
  endfunction

  task automatic read_events();
    string fname, line, a, b, c, d;
    int    fd, n, lineno, f, ch;
    int    f_last [N_CH];
    real   tk_last [N_CH];
    real   tk, e;
    if (!$value$plusargs("events=%s", fname)) return;
    fd = $fopen(fname, "r");
    if (fd == 0) $fatal(1, "tb_model: event file %s not found", fname);
    lineno = 0;
    for (int i = 0; i < N_CH; i++) begin
      f_last[i] = 0;
      tk_last[i] = 0;
    end
    while ($fgets(line, fd)) begin
      lineno++;
      if (line.len() > 0 && line[line.len() - 1] == "\n") line = line.substr(0, line.len() - 2);
      a = "";
      d = "0";
      n = $sscanf(line, "%s %s %s %s", a, b, c, d);
      if (n <= 0 || a[0] == "#") continue;
      if (n < 3 || !is_int(a) || !chan[0].u_ch.is_number(b) ||
          !chan[0].u_ch.is_number(c) || !is_int(d))
        $fatal(1, "tb_model: %s:%0d: not FRAME TICK ELECTRONS [CHANNEL]: %s", fname, lineno, line);
      void'($sscanf(a, "%d", f));
      void'($sscanf(b, "%f", tk));
      void'($sscanf(c, "%f", e));
      void'($sscanf(d, "%d", ch));
      if (f < 1 || tk < 0 || tk >= FRAME_TK || ch >= N_CH)
        $fatal(1, "tb_model: %s:%0d: frame from 1, tick in [0, %0d), channel below %0d: %s",
               fname, lineno, FRAME_TK, N_CH, line);
      if (f < f_last[ch] || (f == f_last[ch] && tk < tk_last[ch]))
        $fatal(1, "tb_model: %s:%0d: events of channel %0d out of order", fname, lineno, ch);
      f_last[ch] = f;
      tk_last[ch] = tk;
      if (f > n_frames) n_frames = f;
      ev_frame.push_back(f);
      ev_tick.push_back(tk);
      ev_e.push_back(e);
      ev_ch.push_back(ch);
    end
    $fclose(fd);
  endtask

  initial begin
    int nf;
    void'($value$plusargs("t_in_tick_ns=%f", t_in_tick));
    read_events();
    if (n_frames == 0) n_frames = 1;
    if ($value$plusargs("frames=%d", nf)) begin
      if (nf < n_frames) $fatal(1, "tb_model: +frames=%0d ends before the last event's frame", nf);
      n_frames = nf;
    end
    if ($value$plusargs("out=%s", out_name)) begin
      fo = $fopen(out_name, "w");
      if (fo == 0) $fatal(1, "tb_model: cannot write %s", out_name);
    end
    $display("tb_model: %0d events, %0d frames, %0d channels", ev_frame.size(), n_frames, N_CH);
    events_read = 1'b1;
  end

  // ---- frame count: tick 0 is the edge that sees START with READY ----
  int  frame = 0;
  real t_frame = 0;
  int  n_edge = 0;
  always @(posedge clk) if (pd === 1'b0) begin
    n_edge++;
    if (ready === 1'b1 && start === 1'b1) begin
      if (frame == 0 && n_edge != T0_EDGE)
        $fatal(1, "tb_model: frame 1 starts on clock edge %0d after PD, not %0d", n_edge, T0_EDGE);
      if (frame > 0 && ($realtime - t_frame - FRAME_TK * TICK_NS > 1.0 ||
                        $realtime - t_frame - FRAME_TK * TICK_NS < -1.0))
        $fatal(1, "tb_model: frame %0d lasted %.3f ns", frame, $realtime - t_frame);
      frame++;
      t_frame = $realtime;
    end
  end

  // frame reference against the sequencer
  always @(negedge clamp)
    if (pd === 1'b0 && frame > 0 && ($realtime - t_frame - T_CLREL * TICK_NS > 1.0 ||
                                     $realtime - t_frame - T_CLREL * TICK_NS < 0.0))
      $fatal(1, "tb_model: clamp fell %.3f ns into frame %0d, not at tick %0d", $realtime - t_frame,
             frame, T_CLREL);

  // ---- channels ----
  for (genvar c = 0; c < N_CH; c++) begin : chan
    real  vout;
    logic held;

    gf_channel_model #(.CHANNEL(c)) u_ch (
      .pd, .rstb, .clamp, .arst, .prst, .s1, .s2, .sgn, .ftrk, .fhld, .vout, .held
    );

    // charge arrival
    initial begin : feed
      real dt;
      wait (events_read && pd === 1'b0);
      for (int i = 0; i < ev_frame.size(); i++) begin
        if (ev_ch[i] != c) continue;
        wait (frame >= ev_frame[i]);
        dt = t_frame + ev_tick[i] * TICK_NS + t_in_tick - $realtime;
        if (frame > ev_frame[i] || dt < 0)
          $fatal(1, "tb_model: event %0d (frame %0d, tick %g, channel %0d) missed", i + 1,
                 ev_frame[i], ev_tick[i], c);
        #(dt) u_ch.collect(ev_e[i]);
      end
    end

    // held output, mid-VALID
    always @(posedge valid) begin : readout
      int k;
      k = frame;
      #500;
      if (held !== 1'b1) $fatal(1, "tb_model: frame %0d channel %0d: output not held", k, c);
      if (fo != 0) $fdisplay(fo, "%0d %0d %.9e", k, c, vout);
      else         $display("frame %0d channel %0d vout_v %.9e", k, c, vout);
    end
  end

  // ---- end after the last frame's output ----
  always @(posedge valid) begin : finish
    int k;
    k = frame;
    #501;
    if (k >= n_frames) begin
      if (fo != 0) $fclose(fo);
      $finish;
    end
  end

  // ---- time-out: two frames past the last ----
  initial begin
    wait (events_read);
    #(1000.0 + (80.0 + (n_frames + 2) * FRAME_TK) * TICK_NS);
    $fatal(1, "tb_model: time-out before frame %0d's output", n_frames);
  end

endmodule

`default_nettype wire
