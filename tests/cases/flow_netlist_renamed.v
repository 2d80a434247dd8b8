module sar_logic(CLK, CCLK);
  input CLK;
  output CCLK;
  sg13g2_inv_1 _249_ (
    .A(CLK),
    .Y(_009_)
  );
  sg13g2_nor2_1 _250_ (
    .A(_055_),
    .B(_009_),
    .Y(CCLK)
  );
endmodule
