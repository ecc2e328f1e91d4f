// ixsteer6_tb.v -- Icarus bench of blocks/ixsteer6/views/ixsteer6.v against
// the measured tt 27 C per-code currents (build/ixsteer6/views/
// ixsteer6_meas.vh, written by flow/views/views.tcl from the raw
// "@@raw dc 1.8 <code> ..." lines of the clocked staircase's ngspice log,
// independently of the model parameters' rounding).
// Clocked as the block: D moves at n T, CLK rises at n T + T/2 (T 40 ns).
// For all 64 codes: the output must still show the previous code after D
// has moved (it follows the clock, not D), and after the edge every output
// current must lie within TOL_LSB of the measurement and each voltage must
// equal I x R_LOAD. Prints one line per code and a final
// "@@verdict PASS|FAIL n".
`timescale 1ns/1ps
module ixsteer6_tb;
`include "ixsteer6_meas.vh"
    // MEAS_LSB (A), TOL_LSB, functions meas_ip(code), meas_in(code) (A)
    localparam real T = 40.0;       // ns, update period
    localparam real DLY = 1.0;      // ns, model's clock-to-output delay
    reg        CLK;
    reg  [5:0] D;
    wire real ip, in_, vp, vn;
    integer k, bad;
    real ep, en;
    function real off_lsb(input real a, input real b);
        off_lsb = (a > b ? a - b : b - a) / MEAS_LSB;
    endfunction
    ixsteer6 #(.R_LOAD(2000.0), .DELAY(DLY)) dut (.CLK(CLK), .D(D),
        .i_outp(ip), .i_outn(in_), .v_outp(vp), .v_outn(vn));
    initial begin
        bad = 0; CLK = 0; D = 6'd0;
        for (k = 0; k < 64; k = k + 1) begin
            D = k[5:0];
            #(T / 2 - 1.0);
            // D has moved, no edge yet: still the previous code
            if (k > 0 && (off_lsb(ip, meas_ip(k - 1)) > TOL_LSB
                          || off_lsb(in_, meas_in(k - 1)) > TOL_LSB)) bad = bad + 1;
            #1.0 CLK = 1;
            #(T / 4);
            ep = (ip - meas_ip(k)) / MEAS_LSB;
            en = (in_ - meas_in(k)) / MEAS_LSB;
            if (ep < -TOL_LSB || ep > TOL_LSB || en < -TOL_LSB || en > TOL_LSB
                || vp != ip * 2000.0 || vn != in_ * 2000.0) bad = bad + 1;
            $display("@@code %0d %.6e %.6e %.6e %.6e %.3e %.3e", k, ip, meas_ip(k),
                     in_, meas_in(k), ep, en);
            CLK = 0;
            #(T / 4);
        end
        // delay check: the code clocked in must not show before DELAY
        D = 6'd0; #5 CLK = 1; #5 CLK = 0;
        D = 6'd63; #5 CLK = 1; #(DLY / 2);
        if (off_lsb(ip, meas_ip(0)) > TOL_LSB) bad = bad + 1;
        #(DLY);
        if (off_lsb(ip, meas_ip(63)) > TOL_LSB) bad = bad + 1;
        // a falling edge loads nothing
        CLK = 0; D = 6'd0; #5 CLK = 1; #0.5 D = 6'd63; #1 CLK = 0; #5;
        if (off_lsb(ip, meas_ip(0)) > TOL_LSB) bad = bad + 1;
        $display("@@verdict %s %0d", bad ? "FAIL" : "PASS", bad);
        $finish;
    end
endmodule
