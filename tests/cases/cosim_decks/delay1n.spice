* deckcheck case: d_cosim with delay=1n (must fail)
adig [clk_d] [q_d] null dig
.model dig d_cosim(simulation="./top.so" delay=1n)
.end
