# blocks/ixsteer6/spec.tcl -- the ixsteer6 specification table, one row per
# figure (row format: flow/spec.tcl). The issue's starting specification
# (M8), confirmed or revised once from docs/ixsteer6_hand_analysis.md
# (section numbers below); "brief" is the 5-bit brief's figure where one
# exists, printed beside ours.

# the bench conditions the rows below state (held against every run's
# deck by flow/check.tcl, flow/char/audit.tcl): 1.8 V (1.62..1.98 V),
# IREF 10 uA, 2 kOhm || 1 pF on each output, CLK 50 MHz, 300 ps data and
# clock edges
spec::conditions vdd 1.8 supplies {1.62 1.8 1.98} iref 10e-6 rload 2000 cload 1e-12 \
    period 20e-9 edge 300e-12 clk_period 20e-9 clk_edge 300e-12

# ---- the issue's rows --------------------------------------------------------
spec::row metric lsb_ua unit uA min 4.5 max 5.5 bench dc_transfer \
    brief "10 uA +-10 % over corners (5-bit)" \
    cond "IREF = 10 uA, VDD 1.8 V, 2 kOhm loads, (I63-I0)/63, clocked staircase" \
    reason "issue M8: LSB 5 uA +-10 % (IREF/2: the reference is two units); hand 2, 3"
spec::row metric fs_ua unit uA min 283.5 max 346.5 bench dc_transfer \
    brief "310 uA +-10 % over corners (5-bit)" cond "code 63, I(OUTP), VDD 1.8 V" \
    reason "issue M8: 315 uA +-10 %"
spec::row metric dnl_lsb briefrow {DNL} unit LSB max 0.25 abs 1 bench dc_transfer \
    brief "|DNL| <= 0.25 LSB at typical" cond "endpoint fit, all 63 steps" \
    reason "held at every corner (issue M8); systematic <= 0.006 LSB (hand 8)"
spec::row metric inl_lsb briefrow {INL} unit LSB max 0.25 abs 1 bench dc_transfer \
    brief "|INL| <= 0.25 LSB at typical" cond "endpoint fit, all 64 codes" \
    reason "held at every corner (issue M8); systematic <= 0.089 LSB (hand 8)"
spec::row metric mc_worst_lsb briefrow {Monte Carlo worst DNL/INL (30 runs, fixed seed)} unit LSB max 0.5 abs 1 where mc bench mc \
    brief "30-run fixed-seed MC, every run within 0.5 LSB" \
    cond "tt_mm 27, ss_mm 125, ff_mm -40; worst of |DNL| and |INL| over all runs" \
    reason "expected worst of 30: 0.09 LSB (hand 3, 4)"
spec::row metric settle_ns briefrow {settling to +-0.5 LSB into 2 kOhm || 1 pF at 50 MS/s} unit ns max 15.0 bench transient \
    brief "+-0.5 LSB within 15 ns into 2 kOhm || 1 pF at 50 MS/s" \
    cond "from the CLK edge; steps 0->63, 63->0, 31->32, 32->31, each output, to the DC value" \
    reason "counted from the CLK edge (issue M8); hand 10.1 ns (hand 10)"
spec::row metric sndr_db unit dB min 35.0 bench transient \
    brief ">= 29 dB, coherent 64-point FFT (5-bit)" \
    cond "fin = 3/64 x 50 MS/s, differential, no window; ideal 6-bit record 36.57 dB" \
    reason "issue M8: 35 dB leaves 0.22 LSB rms to the DAC (hand 11)"
spec::row metric idd_tran_avg_ma briefrow {supply current} unit mA max 0.4 bench transient \
    brief "<= 0.4 mA" cond "average supply current with the clock and the full-scale sine record running" \
    reason "issue M8: the average with the clock running (a clocked block has no DC operating current); hand 336 uA typ (hand 12)"
spec::row metric area_mm2 briefrow {area} unit mm2 max 0.015 where layout bench layout \
    brief "<= 0.015 mm2" cond "bounding box of the generated layout" \
    reason "estimate 0.0116 mm2 (hand 9)"
spec::row metric setup_ns unit ns max 2.0 bench setup_hold \
    cond "D0 and D5 before the CLK rising edge (50 % points), VDD 1.62 V, 300 ps edges, worst bit" \
    reason "the data sheet's timing: data launched on the falling CLK edge arrives half a period (10 ns) before the rising edge; 2 ns leaves 8 ns for the user's clock-to-Q, wiring and skew (hand 6)"
spec::row metric hold_ns unit ns max 2.0 bench setup_hold \
    cond "D0 and D5 after the CLK rising edge (50 % points), VDD 1.98 V, 300 ps edges, worst bit" \
    reason "data launched on the falling edge stays 10 ns after the rising edge; 2 ns, as set-up"

# ---- rows a designer expects of this block ----------------------------------------
spec::row metric offset_lsb unit LSB max 0.1 abs 1 bench dc_transfer \
    cond "I(OUTP) at code 0 / LSB" \
    reason "as ixsteer: off-switch leakage is 1e-4 LSB; 0.1 LSB catches a switch that does not turn off"
spec::row metric gain_err_pct unit % max 3.0 abs 1 bench dc_transfer \
    cond "(I63 - I0 - 63 x 5 uA) / (63 x 5 uA)" \
    reason "as ixsteer: mirror Vds and 3 sigma of the mismatch gain (0.54 %, hand 3)"
spec::row metric iref_v unit V min 0.45 bench iref \
    cond "V(IREF) with 10 uA drawn, lowest of VDD 1.62/1.8/1.98 V" \
    reason "as ixsteer (a user's nfet 4/2 sink needs 0.38 V + 70 mV); hand 5: 0.586 V worst"
# the supply-limit rows: the 1.8 V rows' limits at 1.62 and 1.98 V
spec::limit_rows "as settling, VDD @V@ V (data and clock levels 0 / VDD)"

# ---- dynamic rows (issue M6's definitions, flow/char/dynamic.tcl): glitch
# impulse and SNDR loss against the ideal single-pole response, at VDD 1.62,
# 1.8 and 1.98 V; update instants at the CLK edge
spec::row metric glitch_diff_pvs unit pV.s max 20.0 abs 1 bench transient \
    cond "glitch impulse, differential: integral of v(t) - v_ideal(t) over the clock period, every segment boundary 7<->8 .. 55<->56 (the major carry 31<->32 among them) both ways, 300 ps data and clock edges, worst of 1.62/1.8/1.98 V" \
    reason "issue M8: at most half of ixsteer's (40 pV.s, same edges); also ixsteer's rule, 1 LSB x 1 ns of the differential output (20 mV x 1 ns); hand 7"
spec::row metric glitch_skew_ps unit ps min 20.0 bench transient \
    cond "largest data skew (the carry bit late or early) at which |glitch_diff_pvs| stays <= 20 pV.s, from the impulses at 0 and +-25 ps, worst supply" \
    reason "as ixsteer (a user's register: ~20 ps of skew); the flip-flops retime the lines, so skew inside the set-up/hold window does not reach the output"
spec::row metric sndr_mid_loss_db unit dB max 1.57 bench transient \
    cond "64-point record sampled at mid-period (10 ns after each CLK edge): SNDR lost to the DAC's own error against the ideal rounded record through the fitted pole, worst supply" \
    reason "the 35 dB row against the ideal 6-bit record's 36.57 dB: the DAC may cost 1.57 dB (0.22 LSB rms, hand 11)"
spec::row metric sndr_ct_loss_db unit dB max 0.15 bench transient \
    cond "held differential output, continuous time, Nyquist band (bins 1..32 of the record): SNDR lost to the DAC's own error against the ideal held record through the fitted pole, worst supply" \
    reason "ixsteer's rule: a glitch at the row's limit on every update (0.05 LSB of the 20 ns period) costs 10 log(1 + 0.05^2/P_q) with P_q ~0.07 LSB^2 the ideal held record's in-band error: 0.15 dB"
