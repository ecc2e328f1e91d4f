// ixsteer.v -- behavioural model of the ixsteer 5-bit current-steering DAC.
// Real-valued outputs: the currents into OUTP / OUTN (A, flowing out of the
// block into the load) and the voltages they develop across R_LOAD to
// ground (V). Static model: no settling, glitch or compliance; each output
// follows D after DELAY (transport delay).
//
// The parameters come from characterisation, not from this file:
// build/views/ixsteer_params.vh is written by flow/views.tcl from
// build/char/results.tsv (LSB via gain error, offset) and the tt 27 C
// ngspice log (per-code INL of each output, endpoint fit). Compile with
//   iverilog -g2012 -I build/views views/ixsteer.v ...
// D[0] is the LSB; code 31 steers all 31 units to OUTP.
`timescale 1ns/1ps
module ixsteer #(
    parameter real R_LOAD = 2000.0,  // load of each output to ground, Ohm
    parameter real DELAY  = 0.0      // ns, output transport delay
) (
    input  wire [4:0] D,
    output real       i_outp,
    output real       i_outn,
    output real       v_outp,
    output real       v_outn
);
`include "ixsteer_params.vh"
    // IX_IREF, IX_GAIN_ERR (fraction), IX_OFFSET_LSB, IX_OFFSETN_LSB,
    // IX_GAINN_ERR, functions ix_inlp(code), ix_inln(code) (LSB)
    localparam real LSBP = IX_IREF * (1.0 + IX_GAIN_ERR);
    localparam real LSBN = IX_IREF * (1.0 + IX_GAINN_ERR);

    // OUTP: endpoint fit from code 0; OUTN: endpoint fit from code 31
    function real ip_of(input [4:0] k);
        ip_of = LSBP * (IX_OFFSET_LSB + k + ix_inlp(k));
    endfunction
    function real in_of(input [4:0] k);
        in_of = LSBN * (IX_OFFSETN_LSB + (31 - k) + ix_inln(k));
    endfunction

    always @(D) begin
        if (^D === 1'bx) begin
            // unknown code: no defined current
            i_outp <= #(DELAY) 0.0; i_outn <= #(DELAY) 0.0;
        end else begin
            i_outp <= #(DELAY) ip_of(D);
            i_outn <= #(DELAY) in_of(D);
        end
    end
    always @* v_outp = i_outp * R_LOAD;
    always @* v_outn = i_outn * R_LOAD;
endmodule
