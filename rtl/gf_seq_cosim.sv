// gf_seq_cosim: gf_seq for ngspice's d_cosim with Icarus (simulation="ivlng"): one input vector,
// one output vector. Build: iverilog -g2012 -o build/seq/gf_seq_cosim.vvp rtl/gf_seq_cosim.sv rtl/gf_seq.sv
//
// Bit order. In ngspice the FIRST node of a bracketed list maps to the vector's MOST significant
// bit (tried on this machine), so an instance lists its nodes in the order written below:
//   din  [3:0]  = {clk, rst_n, pd, start}
//                 d_cosim input list:  [clk rst_n pd start]
//   dout [14:0] = {rstb, clamp, arst, prst, s1, s2, sgn, ca1, ca2, cb1, cb2, ftrk, fhld, ready, valid}
//                 d_cosim output list: [rstb clamp arst prst s1 s2 sgn ca1 ca2 cb1 cb2 ftrk fhld ready valid]
`timescale 1ns/1ps
`default_nettype none

module gf_seq_cosim (
  input  wire logic [3:0]  din,
  output wire logic [14:0] dout
);
  logic rstb, clamp, arst, prst, s1, s2, sgn, ca1, ca2, cb1, cb2, ftrk, fhld, ready, valid;

  gf_seq u_seq (
    .clk   (din[3]),
    .rst_n (din[2]),
    .pd    (din[1]),
    .start (din[0]),
    .rstb, .clamp, .arst, .prst, .s1, .s2, .sgn, .ca1, .ca2, .cb1, .cb2, .ftrk, .fhld, .ready, .valid
  );

  assign dout = {rstb, clamp, arst, prst, s1, s2, sgn, ca1, ca2, cb1, cb2, ftrk, fhld, ready, valid};
endmodule

`default_nettype wire
