// esmaj3pl_1: registered threshold gate, Q <= (1*A + 1*B + 1*C >= 2) on rising CLK.
// Written by estrel.views.verilog; the specify numbers (ns) are read from
// esmaj3pl_1__estrel_tt_027C_1v80.lib (clock-to-Q at the smallest CLK slew and the middle load,
// setup/hold at the smallest CLK and data slews).
`timescale 1ns / 1ps
`celldefine
module esmaj3pl_1 (
    input A, input B, input C, input CLK,
`ifdef USE_POWER_PINS
    inout VGND, inout VNB, inout VPB, inout VPWR,
`endif
    output reg Q
);
  wire next_q = (A & B) | (A & C) | (B & C);
  reg notifier;
  always @(posedge CLK) Q <= next_q;
  // a setup or hold violation makes the stored value unknown
  always @(notifier) Q <= 1'bx;
  specify
    (posedge CLK => (Q : next_q)) = (0.6191, 0.5223);
    $setuphold(posedge CLK, posedge A, -0.2695, 0.4494, notifier);
    $setuphold(posedge CLK, negedge A, -0.2531, 0.3992, notifier);
    $setuphold(posedge CLK, posedge B, -0.2686, 0.4423, notifier);
    $setuphold(posedge CLK, negedge B, -0.2315, 0.3793, notifier);
    $setuphold(posedge CLK, posedge C, -0.2827, 0.4526, notifier);
    $setuphold(posedge CLK, negedge C, -0.2678, 0.4165, notifier);
  endspecify
endmodule
`endcelldefine
