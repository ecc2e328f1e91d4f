* deckcheck case: one d_cosim instance, delay=1p on a continuation line,
* a second instance only in a comment (must pass)
vclk clk 0 pulse(0 1.8 1n 100p 100p 10n 20n)
aadc [clk] [clk_d] adcb
.model adcb adc_bridge(in_low=0.9 in_high=0.9)
adig [clk_d] [q_d] null dig
* adig2 [clk_d] [q2_d] null dig
.model dig d_cosim simulation="./top.so"
+ delay=1p
adac [q_d] [q] dacb
.model dacb dac_bridge(out_low=0 out_high=1.8)
.control
* a d_cosim line inside .control is not a circuit element
echo "adig3 [clk_d] [q3_d] null dig"
.endc
.end
