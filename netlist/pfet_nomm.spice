* pfet_nomm -- sky130 pfet_01v8 with mismatch and process variation switched
* off locally (MC analysis helper only; never in a signed-off block).
* The local .param shadows the kit's MC_MM_SWITCH / MC_PR_SWITCH for the
* device expanded inside this subcircuit, so in a *_mm or mc corner this
* transistor keeps its corner-nominal parameters while the rest draw.
* Ports/params follow the kit device: D G S B, w and l in microns.
.subckt pfet_nomm D G S B w=1 l=0.15
.param mc_mm_switch=0
.param mc_pr_switch=0
XD D G S B sky130_fd_pr__pfet_01v8 w={w} l={l}
.ends pfet_nomm
