// Estrel demonstration block: triple-redundant register with bitwise majority voting.
//
// Three WIDTH-bit input registers (kit flip-flops) capture a, b and c; every bit of the
// three copies is voted and registered by one Estrel majority cell (Q <= maj(A,B,C) on rising
// CLK): bit i takes `VOTER_0, `VOTER_1 or `VOTER_2 by i mod 3, so the three cell styles sit
// side by side in the same rows. A kit-cell disagreement flag (any copy differs, registered) shows
// other logic mixed in.
// Elaborated to a flat structural netlist by Yosys (hierarchy/flatten only, no mapping). The
// Estrel cells' ports come from the library Verilog (lib/estrel.v, read with -lib); the flow
// takes the set of Estrel cells from the elaborated netlist, so these two lines are the only
// place where the voters are named (block/README.md: which cell goes where).
`define VOTER_0 esmaj3tspc_1
`define VOTER_1 esmaj3pl_1
`define VOTER_2 esmaj3sa_1
module vote_pipeline #(parameter WIDTH = 4) (
    input  wire             clk,
    input  wire [WIDTH-1:0] a,
    input  wire [WIDTH-1:0] b,
    input  wire [WIDTH-1:0] c,
    output wire [WIDTH-1:0] q,
    output wire             err
);
    wire [WIDTH-1:0] ra, rb, rc, dab, dbc, diff;
    wire [WIDTH:1] any;

    genvar i;
    generate
        for (i = 0; i < WIDTH; i = i + 1) begin : bit
            sky130_fd_sc_hd__dfxtp_1 rega (.CLK(clk), .D(a[i]), .Q(ra[i]));
            sky130_fd_sc_hd__dfxtp_1 regb (.CLK(clk), .D(b[i]), .Q(rb[i]));
            sky130_fd_sc_hd__dfxtp_1 regc (.CLK(clk), .D(c[i]), .Q(rc[i]));
            if (i % 3 == 0) begin : v0
                `VOTER_0 vote (.A(ra[i]), .B(rb[i]), .C(rc[i]), .CLK(clk), .Q(q[i]));
            end else if (i % 3 == 1) begin : v1
                `VOTER_1 vote (.A(ra[i]), .B(rb[i]), .C(rc[i]), .CLK(clk), .Q(q[i]));
            end else begin : v2
                `VOTER_2 vote (.A(ra[i]), .B(rb[i]), .C(rc[i]), .CLK(clk), .Q(q[i]));
            end
            sky130_fd_sc_hd__xor2_1 xab (.A(ra[i]), .B(rb[i]), .X(dab[i]));
            sky130_fd_sc_hd__xor2_1 xbc (.A(rb[i]), .B(rc[i]), .X(dbc[i]));
            if (i == 0) begin : first
                sky130_fd_sc_hd__or2_1 orx (.A(dab[i]), .B(dbc[i]), .X(any[i+1]));
            end else begin : chain
                sky130_fd_sc_hd__or3_1 orx (.A(dab[i]), .B(dbc[i]), .C(any[i]), .X(any[i+1]));
            end
        end
    endgenerate
    sky130_fd_sc_hd__dfxtp_1 regerr (.CLK(clk), .D(any[WIDTH]), .Q(err));
endmodule

// Black boxes of the kit cells for elaboration: Yosys only needs the ports.
(* blackbox *) module sky130_fd_sc_hd__dfxtp_1 (input CLK, input D, output Q); endmodule
(* blackbox *) module sky130_fd_sc_hd__xor2_1 (input A, input B, output X); endmodule
(* blackbox *) module sky130_fd_sc_hd__or2_1 (input A, input B, output X); endmodule
(* blackbox *) module sky130_fd_sc_hd__or3_1 (input A, input B, input C, output X); endmodule
