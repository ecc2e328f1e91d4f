* bench/setup_hold.spice -- set-up and hold time of the data pins against
* the clock of a clocked block (for an unclocked block: nothing). The
* method, bits and supplies are in flow/char/codes.tcl (codes::setup_hold):
* a bisection of the data-to-clock offset, each step a short transient
* that reads whether the right value was captured.
*   @@ setup_d<b> <ns>   @@ hold_d<b> <ns>
.control
* ---- setup_hold ----
@SETUPHOLD@
.endc
