* bench/dc_transfer.spice -- DC transfer over all codes into the 2 kOhm
* loads of bench/fixture.spice, at VDD 1.8 V and at the supply limits
* 1.62 V and 1.98 V. One raw line per supply and code:
*   @@raw dc <vdd> <code> <I(OUTP)> <I(OUTN)> <I(VDD)>
* LSB, full scale, offset, gain error, DNL/INL (endpoint fit) and the
* worst-code supply current are computed by flow/char/metrics.tcl.
.control
* ---- dc_transfer ----
* filled in by the engine (flow/char/codes.tcl): operating points for an
* unclocked block, a clocked staircase for a clocked one
@DCSWEEP@
.endc
