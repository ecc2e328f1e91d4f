* nfet_nomm -- sky130 nfet_01v8 with mismatch and process variation switched
* off locally (MC analysis helper only; see pfet_nomm.spice).
.subckt nfet_nomm D G S B w=1 l=0.15
.param mc_mm_switch=0
.param mc_pr_switch=0
XD D G S B sky130_fd_pr__nfet_01v8 w={w} l={l}
.ends nfet_nomm
