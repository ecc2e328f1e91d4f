* deckcheck case: two d_cosim instances of two models (must fail)
adig1 [clk_d] [q1_d] null dig1
adig2 [clk_d] [q2_d] null dig2
.model dig1 d_cosim simulation="./a.so" delay=1p
.model dig2 d_cosim simulation="./b.so" delay=1p
.end
