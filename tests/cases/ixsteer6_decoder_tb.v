// ixsteer6_decoder_tb -- applies all 64 codes to ixsteer6_decoder and to the
// clocked model ixsteer6_digital and prints one line per code; the
// comparison is done by tests/test_ixsteer6_decoder.tcl.
//   @@dec <code> B0 B1 B2 T1..T7   decoder outputs, code applied 1 ns
//   @@pre <code> ...               ixsteer6_digital outputs with the new
//                                  code on D but before the clock edge
//                                  (must still show the previous code)
//   @@dig <code> ...               ixsteer6_digital after the rising edge
`timescale 1ns/1ps
module ixsteer6_decoder_tb;
    reg [5:0] code;
    reg clk;
    wire b0, b1, b2, t1, t2, t3, t4, t5, t6, t7;
    wire q0, q1, q2, r1, r2, r3, r4, r5, r6, r7;
    ixsteer6_decoder dut (
        .D0(code[0]), .D1(code[1]), .D2(code[2]), .D3(code[3]), .D4(code[4]), .D5(code[5]),
        .B0(b0), .B1(b1), .B2(b2), .T1(t1), .T2(t2), .T3(t3), .T4(t4), .T5(t5), .T6(t6), .T7(t7));
    ixsteer6_digital dig (.CLK(clk),
        .D0(code[0]), .D1(code[1]), .D2(code[2]), .D3(code[3]), .D4(code[4]), .D5(code[5]),
        .B0(q0), .B1(q1), .B2(q2), .T1(r1), .T2(r2), .T3(r3), .T4(r4), .T5(r5), .T6(r6), .T7(r7));
    integer i;
    initial begin
        clk = 0;
        for (i = 0; i < 64; i = i + 1) begin
            code = i;
            #1;
            $display("@@dec %0d %b %b %b %b %b %b %b %b %b %b", i, b0, b1, b2, t1, t2, t3, t4, t5, t6, t7);
            $display("@@pre %0d %b %b %b %b %b %b %b %b %b %b", i, q0, q1, q2, r1, r2, r3, r4, r5, r6, r7);
            clk = 1;
            #1;
            $display("@@dig %0d %b %b %b %b %b %b %b %b %b %b", i, q0, q1, q2, r1, r2, r3, r4, r5, r6, r7);
            clk = 0;
            #1;
        end
        $display("@@done");
        $finish;
    end
endmodule
