// Estrel cell models (concatenated from cells/<cell>/<cell>.v)
// esmaj3tspc_1: registered threshold gate, Q <= (1*A + 1*B + 1*C >= 2) on rising CLK.
// Written by estrel.views.verilog; the specify numbers (ns) are read from
// esmaj3tspc_1__estrel_tt_027C_1v80.lib (clock-to-Q at the smallest CLK slew and the middle load,
// setup/hold at the smallest CLK and data slews).
`timescale 1ns / 1ps
`celldefine
module esmaj3tspc_1 (
`ifdef USE_POWER_PINS
    inout VPWR, inout VGND, inout VPB, inout VNB,
`endif
    input A, B, C, input CLK, output reg Q
);
  wire next_q = (A & B) | (A & C) | (B & C);
  reg notifier;
  always @(posedge CLK) Q <= next_q;
  // a setup or hold violation makes the stored value unknown
  always @(notifier) Q <= 1'bx;
  specify
    (posedge CLK => (Q : next_q)) = (0.1330, 0.1760);
    $setuphold(posedge CLK, posedge A, 0.1232, -0.0798, notifier);
    $setuphold(posedge CLK, negedge A, 0.3407, -0.2459, notifier);
    $setuphold(posedge CLK, posedge B, 0.1228, -0.0869, notifier);
    $setuphold(posedge CLK, negedge B, 0.3423, -0.2782, notifier);
    $setuphold(posedge CLK, posedge C, 0.1126, -0.0754, notifier);
    $setuphold(posedge CLK, negedge C, 0.3096, -0.2384, notifier);
  endspecify
endmodule
`endcelldefine

// esmaj3pl_1: registered threshold gate, Q <= (1*A + 1*B + 1*C >= 2) on rising CLK.
// Written by estrel.views.verilog; the specify numbers (ns) are read from
// esmaj3pl_1__estrel_tt_027C_1v80.lib (clock-to-Q at the smallest CLK slew and the middle load,
// setup/hold at the smallest CLK and data slews).
`timescale 1ns / 1ps
`celldefine
module esmaj3pl_1 (
`ifdef USE_POWER_PINS
    inout VPWR, inout VGND, inout VPB, inout VNB,
`endif
    input A, B, C, input CLK, output reg Q
);
  wire next_q = (A & B) | (A & C) | (B & C);
  reg notifier;
  always @(posedge CLK) Q <= next_q;
  // a setup or hold violation makes the stored value unknown
  always @(notifier) Q <= 1'bx;
  specify
    (posedge CLK => (Q : next_q)) = (0.6171, 0.5207);
    $setuphold(posedge CLK, posedge A, -0.2699, 0.4465, notifier);
    $setuphold(posedge CLK, negedge A, -0.2504, 0.3998, notifier);
    $setuphold(posedge CLK, posedge B, -0.2684, 0.4371, notifier);
    $setuphold(posedge CLK, negedge B, -0.2309, 0.3803, notifier);
    $setuphold(posedge CLK, posedge C, -0.2834, 0.4522, notifier);
    $setuphold(posedge CLK, negedge C, -0.2670, 0.4182, notifier);
  endspecify
endmodule
`endcelldefine

// esmaj3sa_1: registered threshold gate, Q <= (1*A + 1*B + 1*C >= 2) on rising CLK.
// Written by estrel.views.verilog; the specify numbers (ns) are read from
// esmaj3sa_1__estrel_tt_027C_1v80.lib (clock-to-Q at the smallest CLK slew and the middle load,
// setup/hold at the smallest CLK and data slews).
`timescale 1ns / 1ps
`celldefine
module esmaj3sa_1 (
`ifdef USE_POWER_PINS
    inout VPWR, inout VGND, inout VPB, inout VNB,
`endif
    input A, B, C, input CLK, output reg Q
);
  wire next_q = (A & B) | (A & C) | (B & C);
  reg notifier;
  always @(posedge CLK) Q <= next_q;
  // a setup or hold violation makes the stored value unknown
  always @(notifier) Q <= 1'bx;
  specify
    (posedge CLK => (Q : next_q)) = (0.4817, 0.4182);
    $setuphold(posedge CLK, posedge A, -0.0111, 0.0536, notifier);
    $setuphold(posedge CLK, negedge A, -0.0183, 0.0721, notifier);
    $setuphold(posedge CLK, posedge B, -0.0111, 0.0536, notifier);
    $setuphold(posedge CLK, negedge B, -0.0183, 0.0721, notifier);
    $setuphold(posedge CLK, posedge C, -0.0123, 0.0536, notifier);
    $setuphold(posedge CLK, negedge C, -0.0183, 0.0721, notifier);
  endspecify
endmodule
`endcelldefine
