// ixsteer_tb.v -- Icarus bench of views/ixsteer.v against the measured
// tt 27 C per-code currents (build/ixsteer/views/ixsteer_meas.vh, written by
// flow/views/views.tcl from the raw "@@raw dc 1.8 <code> ..." lines of the
// ngspice log, independently of the model parameters' rounding).
// Sweeps all 32 codes on the D bus; every output current must lie within
// TOL_LSB of the measurement, and each voltage must equal I x R_LOAD.
// Prints one line per code and a final "@@verdict PASS|FAIL n".
`timescale 1ns/1ps
module ixsteer_tb;
`include "ixsteer_meas.vh"
    // MEAS_LSB (A), TOL_LSB, functions meas_ip(code), meas_in(code) (A)
    reg  [4:0] D;
    wire real ip, in_, vp, vn;
    integer k, bad;
    real ep, en;
    function real off_lsb(input real a, input real b);
        off_lsb = (a > b ? a - b : b - a) / MEAS_LSB;
    endfunction
    ixsteer #(.R_LOAD(2000.0), .DELAY(1.0)) dut (.D(D), .i_outp(ip),
        .i_outn(in_), .v_outp(vp), .v_outn(vn));
    initial begin
        bad = 0;
        for (k = 0; k < 32; k = k + 1) begin
            D = k[4:0];
            #10;
            ep = (ip - meas_ip(k)) / MEAS_LSB;
            en = (in_ - meas_in(k)) / MEAS_LSB;
            if (ep < -TOL_LSB || ep > TOL_LSB || en < -TOL_LSB || en > TOL_LSB
                || vp != ip * 2000.0 || vn != in_ * 2000.0) bad = bad + 1;
            $display("@@code %0d %.6e %.6e %.6e %.6e %.3e %.3e", k, ip, meas_ip(k),
                     in_, meas_in(k), ep, en);
        end
        // delay check: a code change must not show before DELAY
        D = 5'd0; #10; D = 5'd31; #0.5;
        if (off_lsb(ip, meas_ip(0)) > TOL_LSB) bad = bad + 1;
        #1;
        if (off_lsb(ip, meas_ip(31)) > TOL_LSB) bad = bad + 1;
        $display("@@verdict %s %0d", bad ? "FAIL" : "PASS", bad);
        $finish;
    end
endmodule
