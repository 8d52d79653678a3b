// esmaj3tspc_1: registered threshold gate, Q <= (1*A + 1*B + 1*C >= 2) on rising CLK.
// Written by estrel.views.verilog; the specify numbers (ns) are read from
// esmaj3tspc_1__estrel_tt_027C_1v80.lib (clock-to-Q at the smallest CLK slew and the middle load,
// setup/hold at the smallest CLK and data slews).
`timescale 1ns / 1ps
`celldefine
module esmaj3tspc_1 (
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
    (posedge CLK => (Q : next_q)) = (0.1333, 0.1766);
    $setuphold(posedge CLK, posedge A, 0.1227, -0.0799, notifier);
    $setuphold(posedge CLK, negedge A, 0.3439, -0.2497, notifier);
    $setuphold(posedge CLK, posedge B, 0.1225, -0.0871, notifier);
    $setuphold(posedge CLK, negedge B, 0.3455, -0.2818, notifier);
    $setuphold(posedge CLK, posedge C, 0.1123, -0.0753, notifier);
    $setuphold(posedge CLK, negedge C, 0.3115, -0.2414, notifier);
  endspecify
endmodule
`endcelldefine
