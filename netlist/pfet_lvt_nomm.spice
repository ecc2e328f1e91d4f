* pfet_lvt_nomm -- sky130 pfet_01v8_lvt with mismatch and process variation
* switched off locally (MC analysis helper only; see pfet_nomm.spice).
.subckt pfet_lvt_nomm D G S B w=1 l=0.15
.param mc_mm_switch=0
.param mc_pr_switch=0
XD D G S B sky130_fd_pr__pfet_01v8_lvt w={w} l={l}
.ends pfet_lvt_nomm
