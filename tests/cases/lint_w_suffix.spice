* planted lint fault: a W with a unit suffix
.subckt bad a b c
XM1 a b c c sky130_fd_pr__pfet_01v8 W=3.5u l=5
.ends
