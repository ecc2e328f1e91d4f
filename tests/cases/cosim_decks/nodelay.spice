* deckcheck case: d_cosim without delay (the default 1 ns; must fail)
adig [clk_d] [q_d] null dig
.model dig d_cosim simulation="./top.so"
.end
