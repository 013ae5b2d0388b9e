// Two DFFHQNx1 in a row on one clock, for the timing tests of the aged libraries.
module two_flops (clk, d, q);
  input clk, d;
  output q;
  wire n1;
  DFFHQNx1_ASAP7_75t_R u1 (.CLK(clk), .D(d), .QN(n1));
  DFFHQNx1_ASAP7_75t_R u2 (.CLK(clk), .D(n1), .QN(q));
endmodule
