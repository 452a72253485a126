// gf_channel_model: real-number model of one channel, driven by gf_seq's phases.
`timescale 1ns/1ps
`default_nettype none

module gf_channel_model #(
  parameter int CHANNEL = 0   // noise stream: seed + 65537 CHANNEL
) (
  input  wire logic pd,
  input  wire logic rstb,
  input  wire logic clamp,
  input  wire logic arst,
  input  wire logic prst,
  input  wire logic s1,
  input  wire logic s2,
  input  wire logic sgn,
  input  wire logic ftrk,
  input  wire logic fhld,
  output real       vout,    // OUTP - OUTN, V
  output logic      held     // vout is the flip-around's held value
);

  localparam real Q_FC   = 1.602176634e-4;  // electron charge, fC
  localparam int  N_SAMP = 8;               // samples a side

  // ---- parameters (+params=FILE) ----
  string corner = "";
  real   c_sens_ff, v_sens0, v_sens, c_pix_ff, a_sf, r_on, k_droop, tau_col_ns;
  real   cs_ff, cf_ff, settle_s2, a_fa, ped_acc_mv, ped_fa_mv, noise_e;
  bit    loaded = 1'b0;

  // ---- options ----
  int    seed = 1;
  int    noise_on = 1;

  // ---- state ----
  real   n_sn;       // electrons on SN since its reset
  real   v_sn;       // SN over its reset level, V
  real   col_from, col_to, col_t0;  // COL's one-pole: from, to, since (ns)
  real   col_clamp;  // COL at clamp's fall
  real   sum_s;      // samples taken from X since the clamp
  real   s_last;     // Cs: X - VCM at S1's fall
  real   acc;        // ACCP - ACCN, V
  real   v_fa;       // flip-around's sample, V
  bit    fa_full;    // a sample taken since power-down
  real   e_drained;  // charge drained by the reset, electrons
  int    n_fa;       // flip-around samples since power-down

  // ---- sense node ----
  // sensor charge, linearly graded junction: C(V) = c_sens (v_sens0 / V)^(1/3)
  function automatic real qs_fc(input real v);
    return 1.5 * c_sens_ff * v_sens0 ** (1.0 / 3.0) * v ** (2.0 / 3.0);
  endfunction

  function automatic real c_sens_at(input real v);
    return c_sens_ff * (v_sens0 / v) ** (1.0 / 3.0);
  endfunction

  // q N = c_pix dV + Qs(v_sens) - Qs(v_sens - dV), by Newton
  function automatic real dv_sn(input real n_e);
    real q, dv, step;
    q  = Q_FC * n_e;
    dv = q / (c_pix_ff + c_sens_at(v_sens));
    for (int i = 0; i < 50; i++) begin
      if (v_sens - dv <= 0)
        $fatal(1, "gf_channel_model: %g e forward-biases the sensor", n_e);
      step = (c_pix_ff * dv + qs_fc(v_sens) - qs_fc(v_sens - dv) - q) /
             (c_pix_ff + c_sens_at(v_sens - dv));
      dv -= step;
      if (step < 1e-12 && step > -1e-12) return dv;
    end
    $fatal(1, "gf_channel_model: SN solve did not converge at %g e", n_e);
    return dv;
  endfunction

  // ---- follower and column ----
  function automatic real col();
    if (tau_col_ns <= 0) return col_to;
    return col_to + (col_from - col_to) * $exp(-($realtime - col_t0) / tau_col_ns);
  endfunction

  task automatic col_step(input real target);
    col_from = col();
    col_t0   = $realtime;
    col_to   = target;
  endtask

  // ---- small-signal conversion gain, uV/e (architecture 4.1) ----
  function automatic real cg_uv_e();
    real c_sn, w;
    if (!loaded) $fatal(1, "gf_channel_model: cg_uv_e() before the parameters are read");
    c_sn = c_pix_ff + c_sens_at(v_sens);
    w    = (k_droop > 0) ? (1.0 - (1.0 - k_droop) ** N_SAMP) / k_droop : N_SAMP;
    return 1e6 * Q_FC / c_sn * a_sf * r_on * w * 2.0 * cs_ff / cf_ff * settle_s2 * a_fa;
  endfunction

  // ---- readout noise ----
  // Box-Muller on $random, so that +seed fixes the draws
  function automatic real uniform01();
    int r;
    r = $random(seed);
    return (real'(r) + 2147483648.5) / 4294967296.0;
  endfunction

  function automatic real gauss();
    real u1, u2;
    u1 = uniform01();
    u2 = uniform01();
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // ---- collected charge, at its arrival ----
  task collect(input real electrons);
    if (!loaded) $fatal(1, "gf_channel_model: collect() before the parameters are read");
    if (pd !== 1'b0 || rstb !== 1'b1) begin
      e_drained += electrons;    // reset drains it
      return;
    end
    n_sn += electrons;
    v_sn  = dv_sn(n_sn);
    col_step(a_sf * v_sn);
  endtask

  task automatic clear();
    n_sn      = 0;
    v_sn      = 0;
    col_from  = 0;
    col_to    = 0;
    col_t0    = $realtime;
    col_clamp = 0;
    sum_s     = 0;
    s_last    = 0;
    acc       = 0;
    v_fa      = 0;
    fa_full   = 1'b0;
    n_fa      = 0;
  endtask

  initial begin
    e_drained = 0;
    clear();
    void'($value$plusargs("seed=%d", seed));
    seed += 65537 * CHANNEL;
    void'($value$plusargs("noise=%d", noise_on));
    read_params();
    if (noise_on != 0)
      $display("gf_channel_model %0d: corner %s, cg %.3f uV/e, noise %.2f e, seed %0d", CHANNEL,
               corner, cg_uv_e(), noise_e, seed);
    else
      $display("gf_channel_model %0d: corner %s, cg %.3f uV/e, noise off", CHANNEL, corner,
               cg_uv_e());
  end

  // ---- phase checks: unknown or overlapping phases are outside the model ----
  // reduction XOR, not $isunknown: Icarus 13 gives 1 for $isunknown of a concatenation
  always @(pd, rstb, clamp, arst, prst, s1, s2, sgn, ftrk, fhld)
    if (pd === 1'b0) begin
      if ((^{rstb, clamp, arst, prst, s1, s2, sgn, ftrk, fhld}) === 1'bx)
        $fatal(1, "gf_channel_model: unknown phase input at %.3f ns: %b", $realtime,
               {rstb, clamp, arst, prst, s1, s2, sgn, ftrk, fhld});
      if (s1 && s2) $fatal(1, "gf_channel_model: S1 and S2 overlap at %.3f ns", $realtime);
      if (prst && s1) $fatal(1, "gf_channel_model: PRST and S1 overlap at %.3f ns", $realtime);
      if (prst && s2) $fatal(1, "gf_channel_model: PRST and S2 overlap at %.3f ns", $realtime);
      if (ftrk && fhld) $fatal(1, "gf_channel_model: FTRK and FHLD overlap at %.3f ns", $realtime);
    end

  // ---- power-down ----
  always @(posedge pd) clear();

  // ---- pixel reset ----
  always @(negedge rstb) begin
    n_sn = 0;
    v_sn = 0;
    col_step(0.0);
  end

  // ---- clamp ----
  always @(posedge clamp) sum_s = 0;

  always @(negedge clamp) if (pd === 1'b0) begin
    col_clamp = col();
    sum_s     = 0;
  end

  // ---- samples: droop recursion ----
  // PRST needs no action: s_last already takes plate A from VCM at every S1
  always @(negedge s1) if (pd === 1'b0) begin
    if (clamp) s_last = 0;
    else begin
      s_last = r_on * (col() - col_clamp) - k_droop * sum_s;
      sum_s += s_last;
    end
  end

  // ---- transfer: chopper sign ----
  always @(negedge s2) if (pd === 1'b0) begin
    if (!arst) acc += (sgn ? 1.0 : -1.0) * 2.0 * cs_ff / cf_ff * settle_s2 * s_last;
    s_last = 0;    // Cs empty after a transfer
  end

  always @(posedge arst) acc = 0;

  // ---- flip-around sampling instant ----
  always @(negedge ftrk) if (pd === 1'b0) begin
    v_fa = a_fa * (acc + 1e-3 * ped_acc_mv) + 1e-3 * ped_fa_mv;
    if (noise_on != 0) v_fa += 1e-6 * cg_uv_e() * noise_e * gauss();
    fa_full = 1'b1;
    n_fa++;
  end

  // ---- output: held under FHLD, at VCM (0 V difference) while tracking ----
  always @(pd, fhld, fa_full, v_fa) begin
    held = (pd === 1'b0) && (fhld === 1'b1) && fa_full;
    vout = held ? v_fa : 0.0;
  end

  // ---- parameter file ----
  function automatic bit is_number(input string s);
    int i, k, nd;
    bit dot;
    byte c;
    i = 0;
    nd = 0;
    dot = 1'b0;
    if (s.len() == 0) return 1'b0;
    if (s[0] == "+" || s[0] == "-") i = 1;
    for (; i < s.len(); i++) begin
      c = s[i];
      if (c >= "0" && c <= "9") nd++;
      else if (c == "." && !dot) dot = 1'b1;
      else break;
    end
    if (nd == 0) return 1'b0;
    if (i == s.len()) return 1'b1;
    if (s[i] != "e" && s[i] != "E") return 1'b0;
    i++;
    if (i < s.len() && (s[i] == "+" || s[i] == "-")) i++;
    k = i;
    for (; i < s.len(); i++) if (s[i] < "0" || s[i] > "9") return 1'b0;
    return i > k;
  endfunction

  localparam int N_PAR = 16;

  function automatic string par_name(input int k);
    case (k)
      0: return "corner";      1: return "c_sens_ff";   2: return "v_sens0";
      3: return "v_sens";      4: return "c_pix_ff";    5: return "a_sf";
      6: return "r_on";        7: return "k_droop";     8: return "tau_col_ns";
      9: return "cs_ff";       10: return "cf_ff";      11: return "settle_s2";
      12: return "a_fa";       13: return "ped_acc_mv"; 14: return "ped_fa_mv";
      default: return "noise_e";
    endcase
  endfunction

  function automatic int par_index(input string name);
    for (int k = 0; k < N_PAR; k++) if (name == par_name(k)) return k;
    return -1;
  endfunction

  task automatic read_params();
    string fname, line, name, val;
    int    fd, n, k, lineno;
    real   x;
    bit [N_PAR-1:0] seen;
    if (!$value$plusargs("params=%s", fname))
      $fatal(1, "gf_channel_model: no parameter file (+params=FILE)");
    fd = $fopen(fname, "r");
    if (fd == 0) $fatal(1, "gf_channel_model: parameter file %s not found", fname);
    seen = '0;
    lineno = 0;
    while ($fgets(line, fd)) begin
      lineno++;
      if (line.len() > 0 && line[line.len() - 1] == "\n") line = line.substr(0, line.len() - 2);
      name = "";
      val = "";
      n = $sscanf(line, "%s %s", name, val);
      if (n <= 0) continue;
      if (name[0] == "#") continue;
      if (n < 2) $fatal(1, "gf_channel_model: %s:%0d: no value: %s", fname, lineno, line);
      k = par_index(name);
      if (k < 0) begin
        $display("gf_channel_model: %s:%0d: name %s not used", fname, lineno, name);
        continue;
      end
      if (seen[k]) $fatal(1, "gf_channel_model: %s:%0d: %s given twice", fname, lineno, name);
      seen[k] = 1'b1;
      if (k == 0) begin
        corner = val;
        continue;
      end
      if (!is_number(val))
        $fatal(1, "gf_channel_model: %s:%0d: value of %s is not a number: %s", fname, lineno,
               name, val);
      void'($sscanf(val, "%f", x));
      case (k)
        1:  c_sens_ff  = x;
        2:  v_sens0    = x;
        3:  v_sens     = x;
        4:  c_pix_ff   = x;
        5:  a_sf       = x;
        6:  r_on       = x;
        7:  k_droop    = x;
        8:  tau_col_ns = x;
        9:  cs_ff      = x;
        10: cf_ff      = x;
        11: settle_s2  = x;
        12: a_fa       = x;
        13: ped_acc_mv = x;
        14: ped_fa_mv  = x;
        15: noise_e    = x;
        default: ;
      endcase
    end
    $fclose(fd);
    // noise_e only where the noise is on: a gain run's file need not carry it
    if (!seen[15] && noise_on == 0) noise_e = 0;
    else if (!seen[15]) $fatal(1, "gf_channel_model: %s: noise_e missing", fname);
    for (k = 0; k < N_PAR - 1; k++)
      if (!seen[k]) $fatal(1, "gf_channel_model: %s: %s missing", fname, par_name(k));
    // physical ranges
    if (c_sens_ff <= 0 || v_sens0 <= 0 || v_sens <= 0 || c_pix_ff < 0 || cs_ff <= 0 ||
        cf_ff <= 0 || tau_col_ns < 0 || noise_e < 0 || k_droop < 0 || k_droop >= 1)
      $fatal(1, "gf_channel_model: %s: a value out of its physical range", fname);
    loaded = 1'b1;
  endtask

endmodule

`default_nettype wire
