// Flop to flop through one buffer
module pocv_top (clk, d, q);
  input clk;
  input d;
  output q;
  wire launch_q;
  wire capture_d;

  pocv_dff launch (.CLK(clk), .D(d), .Q(launch_q));
  pocv_buf buffer (.A(launch_q), .Y(capture_d));
  pocv_dff capture (.CLK(clk), .D(capture_d), .Q(q));
endmodule
