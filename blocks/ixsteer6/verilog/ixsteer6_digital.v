// ixsteer6_digital -- Verilog model of the digital part of ixsteer6: the
// decoder and the ten flip-flops that retime every switch-driver line on
// the rising edge of CLK (blocks/ixsteer6/netlist/ixsteer6_digital.spice).
// Its outputs are the ports of the analog core ixsteer6_core, so in
// co-simulation (issue M9: d_cosim, one instance per deck) this module is
// the one digital top that drives the transistor-level core.
// Compile with ixsteer6_decoder.v. Plain Verilog-2005; no delays (d_cosim
// adds its own, delay=1p).
`default_nettype none
module ixsteer6_digital (
    input  wire CLK,
    input  wire D0, D1, D2, D3, D4, D5,
    output reg  B0, B1, B2,
    output reg  T1, T2, T3, T4, T5, T6, T7
);
    wire db0, db1, db2, dt1, dt2, dt3, dt4, dt5, dt6, dt7;
    ixsteer6_decoder u_dec (
        .D0(D0), .D1(D1), .D2(D2), .D3(D3), .D4(D4), .D5(D5),
        .B0(db0), .B1(db1), .B2(db2),
        .T1(dt1), .T2(dt2), .T3(dt3), .T4(dt4), .T5(dt5), .T6(dt6), .T7(dt7)
    );
    // ten flip-flops on one clock (XFB0..XFB2, XFT1..XFT7)
    always @(posedge CLK) begin
        B0 <= db0; B1 <= db1; B2 <= db2;
        T1 <= dt1; T2 <= dt2; T3 <= dt3; T4 <= dt4;
        T5 <= dt5; T6 <= dt6; T7 <= dt7;
    end
endmodule
`default_nettype wire
