* deckcheck case: two d_cosim instances of one model (must fail)
aadc [clk] [clk_d] adcb
.model adcb adc_bridge(in_low=0.9 in_high=0.9)
adig1 [clk_d] [q1_d] null dig
ADIG2 [clk_d] [q2_d] NULL DIG
.model dig d_cosim simulation="./top.so" delay=1p
.end
