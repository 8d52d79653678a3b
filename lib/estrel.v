// Estrel cell models (concatenated from cells/<cell>/<cell>.v)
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
    (posedge CLK => (Q : next_q)) = (0.1330, 0.1760);
    $setuphold(posedge CLK, posedge A, 0.1224, -0.0797, notifier);
    $setuphold(posedge CLK, negedge A, 0.3423, -0.2489, notifier);
    $setuphold(posedge CLK, posedge B, 0.1222, -0.0869, notifier);
    $setuphold(posedge CLK, negedge B, 0.3439, -0.2809, notifier);
    $setuphold(posedge CLK, posedge C, 0.1120, -0.0751, notifier);
    $setuphold(posedge CLK, negedge C, 0.3103, -0.2406, notifier);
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
    (posedge CLK => (Q : next_q)) = (0.6171, 0.5207);
    $setuphold(posedge CLK, posedge A, -0.2688, 0.4478, notifier);
    $setuphold(posedge CLK, negedge A, -0.2525, 0.3978, notifier);
    $setuphold(posedge CLK, posedge B, -0.2679, 0.4410, notifier);
    $setuphold(posedge CLK, negedge B, -0.2310, 0.3781, notifier);
    $setuphold(posedge CLK, posedge C, -0.2818, 0.4511, notifier);
    $setuphold(posedge CLK, negedge C, -0.2672, 0.4151, notifier);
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
    (posedge CLK => (Q : next_q)) = (0.4817, 0.4182);
    $setuphold(posedge CLK, posedge A, -0.0121, 0.0531, notifier);
    $setuphold(posedge CLK, negedge A, -0.0190, 0.0722, notifier);
    $setuphold(posedge CLK, posedge B, -0.0121, 0.0531, notifier);
    $setuphold(posedge CLK, negedge B, -0.0190, 0.0724, notifier);
    $setuphold(posedge CLK, posedge C, -0.0125, 0.0534, notifier);
    $setuphold(posedge CLK, negedge C, -0.0194, 0.0729, notifier);
  endspecify
endmodule
`endcelldefine
