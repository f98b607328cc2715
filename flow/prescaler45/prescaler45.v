// prescaler45 divider chain
module prescaler45 (CLK, MON);
  input CLK;
  output [4:0] MON;

  // Chain the dividers, the TSPC first, each Q also a port
  bd33_div2t_1   div0 (.CLK(CLK),    .Q(MON[0]));
  bd33_div2_1    div1 (.CLK(MON[0]), .Q(MON[1]));
  bd33_div2h10_1 div2 (.CLK(MON[1]), .Q(MON[2]));
  bd33_div2h15_1 div3 (.CLK(MON[2]), .Q(MON[3]));
  bd33_div2h20_1 div4 (.CLK(MON[3]), .Q(MON[4]));
endmodule
