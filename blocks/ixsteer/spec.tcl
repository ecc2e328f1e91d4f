# blocks/ixsteer/spec.tcl -- the ixsteer specification table, one row per
# figure (row format: flow/spec.tcl). Fixed at milestone M1 (see
# docs/hand_analysis.md for every derived limit).

# the bench conditions the rows below state (held against every run's
# deck by flow/check.tcl, flow/char/audit.tcl): 1.8 V (1.62..1.98 V),
# IREF 10 uA, 2 kOhm || 1 pF on each output, 50 MS/s with 300 ps data edges
spec::conditions vdd 1.8 supplies {1.62 1.8 1.98} iref 10e-6 rload 2000 cload 1e-12 \
    period 20e-9 edge 300e-12

# ---- the brief's rows (every one stays) -----------------------------------
spec::row metric lsb_ua briefrow {LSB current} unit uA min 9.0 max 11.0 bench dc_transfer \
    brief "10 uA +-10 % over corners" \
    cond "IREF = 10 uA, VDD 1.8 V, 2 kOhm loads, (I31-I0)/31"
spec::row metric fs_ua briefrow {full-scale current} unit uA min 279.0 max 341.0 bench dc_transfer \
    brief "310 uA +-10 % over corners" cond "code 31, I(OUTP), VDD 1.8 V"
spec::row metric dnl_lsb briefrow {DNL} unit LSB max 0.25 abs 1 bench dc_transfer \
    brief "|DNL| <= 0.25 LSB at typical" cond "endpoint fit, all 31 steps" \
    reason "brief holds it at typical; we hold it at every corner (stricter)"
spec::row metric inl_lsb briefrow {INL} unit LSB max 0.25 abs 1 bench dc_transfer \
    brief "|INL| <= 0.25 LSB at typical" cond "endpoint fit, all 32 codes" \
    reason "brief holds it at typical; we hold it at every corner (stricter)"
spec::row metric mc_worst_lsb briefrow {Monte Carlo worst DNL/INL (30 runs, fixed seed)} unit LSB max 0.5 abs 1 where mc bench mc \
    brief "30-run fixed-seed MC, every run within 0.5 LSB" \
    cond "tt_mm, 27 C, worst of |DNL| and |INL| over all runs"
spec::row metric settle_ns briefrow {settling to +-0.5 LSB into 2 kOhm || 1 pF at 50 MS/s} unit ns max 15.0 bench transient \
    brief "+-0.5 LSB within 15 ns into 2 kOhm || 1 pF at 50 MS/s" \
    cond "steps 0->31, 31->0, 15->16, 16->15, each output, to the DC value"
spec::row metric sndr_db briefrow {SNDR, coherent 64-point record} unit dB min 29.0 bench transient \
    brief ">= 29 dB, coherent 64-point FFT" \
    cond "fin = 3/64 x 50 MS/s, differential, no window; ideal record 31.4 dB"
spec::row metric idd_ma briefrow {supply current} unit mA max 0.4 bench dc_transfer \
    brief "<= 0.4 mA" cond "DC, worst code, includes the 10 uA reference"
spec::row metric area_mm2 briefrow {area} unit mm2 max 0.015 where layout bench layout \
    brief "<= 0.015 mm2" cond "bounding box of the generated layout"

# ---- rows a designer expects of this block (limits: hand analysis) --------
spec::row metric compliance_v unit V min 0.75 bench compliance \
    cond "code 31, v(OUTP) where I_FS has dropped 0.5 LSB" \
    reason "0.62 V FS into 2 kOhm, +10 % current and +10 % load -> 0.75 V"
spec::row metric compliance_v_1v62 unit V min 0.75 bench compliance \
    cond "as compliance, VDD 1.62 V (worst case)" \
    reason "same derivation as compliance at 1.8 V"
spec::row metric offset_lsb unit LSB max 0.1 abs 1 bench dc_transfer \
    cond "I(OUTP) at code 0 / LSB" \
    reason "off-switch leakage ~4 pA/unit (2e-5 LSB); 0.1 LSB catches a switch that does not turn off"
spec::row metric gain_err_pct unit % max 3.0 abs 1 bench dc_transfer \
    cond "(I31 - I0 - 31 IREF) / 31 IREF" \
    reason "mirror Vds mismatch 0.6-0.9 V x lambda 0.010-0.018/V (~1.1 %) + 3 sigma mismatch (1.3 %)"
spec::row metric sfdr_db unit dB min 35.0 bench transient \
    cond "same record as SNDR" \
    reason "ideal 5-bit record gives 37.3 dB; 2.3 dB left for nonlinearity"
spec::row metric idd_tran_avg_ma briefrow {supply current} unit mA max 0.4 bench transient \
    cond "average supply current during the 50 MS/s record"
# the supply-limit rows: the 1.8 V rows' limits at 1.62 and 1.98 V
spec::limit_rows "as settling, VDD @V@ V (data levels 0 / VDD)"

# ---- IREF interface and what a designer asks next (issue M6 items 4-5;
# limits: docs/hand_analysis.md section 12) ---------------------------------
spec::row metric iref_v unit V min 0.45 bench iref \
    cond "V(IREF) with 10 uA drawn, lowest of VDD 1.62/1.8/1.98 V" \
    reason "a user's nfet_01v8 4/2 sink at 10 uA leaves saturation (1 % below its saturation line) at 0.38 V worst (fs 125 C); +70 mV for the user's ground drop"
foreach {sfx v} {{} 1.8 _1v62 1.62 _1v98 1.98} {
    spec::row metric lsb_sink_ua$sfx unit uA min 9.0 max 11.0 bench iref \
        cond "IREF drawn by an nfet_01v8 4/2 mirror (its diode fed 10 uA), VDD $v V" \
        reason "the LSB row with a transistor sink instead of an ideal source"
    spec::row metric fs_sink_ua$sfx unit uA min 279.0 max 341.0 bench iref \
        cond "code 31, IREF drawn by the nfet 4/2 mirror, VDD $v V" \
        reason "the FS row with a transistor sink instead of an ideal source"
}
spec::row metric psrr_dc_db unit dB min 45.0 bench psrr \
    cond "code 16, differential, AC on VDD (and the data high level) at 10 Hz, worst of 1.62/1.8/1.98 V" \
    reason "the 0.36 V supply range may move the mid-scale output by 0.1 LSB (2 mV): 20 log(0.36/0.002)"
spec::row metric psrr_1m_db unit dB min 34.0 bench psrr \
    cond "as psrr_dc_db at 1 MHz" \
    reason "100 mV of 1 MHz supply ripple may move the mid-scale output by 0.1 LSB (2 mV): 20 log(0.1/0.002)"
spec::row metric rout_fs_mohm unit MOhm min 0.155 bench rout \
    cond "small-signal Rout of OUTP at code 31 into 2 kOhm, lowest of 1.62/1.8/1.98 V" \
    reason "INL from Rout into 10 kOhm = N^2 R_L / (4 R_u) <= 0.5 LSB -> R_u >= 4.8 MOhm, Rout(31) = R_u/31"
spec::row metric inl_10k_lsb unit LSB max 0.5 abs 1 bench rout \
    cond "INL (endpoint) that the measured Rout(code) causes into 10 kOhm, linear model, worst supply" \
    reason "N-bit integral accuracy (|INL| <= 1/2 LSB) into a load 5 x the brief's 2 kOhm"
spec::row metric iref_sens unit - min 0.95 max 1.05 bench iref_sens \
    cond "S = (dLSB/LSB)/(dIREF/IREF), IREF 9..11 uA, farthest from 1 over 1.62/1.8/1.98 V" \
    reason "the gain is IREF's: a +-10 % IREF trim must set the gain to 0.5 % (1 sigma of the mismatch gain spread)"
spec::row metric gain_sys_pct vdd all unit % max 1.4 abs 1 bench dc_transfer \
    cond "gain error at VDD 1.62, 1.8, 1.98 V (unit Vds moves with VDD), worst |x|" \
    reason "3 % gain budget minus 3 sigma mismatch (3 x 0.53 %): the mirror's drain-voltage difference may cost 1.4 %"

# ---- dynamic rows (issue M6 items 1-3; limits: docs/hand_analysis.md
# section 13). Glitch impulse and SNDR loss are measured against the ideal
# single-pole response (flow/char/dynamic.tcl), at VDD 1.62, 1.8 and 1.98 V.
spec::row metric glitch_diff_pvs unit pV.s max 40.0 abs 1 bench transient \
    cond "glitch impulse, differential: integral of v(t) - v_ideal(t) over the update period, steps 7<->8, 15<->16, 23<->24 both ways, bits aligned at the pins, 300 ps data edges, worst of 1.62/1.8/1.98 V" \
    reason "1 LSB x 1 ns of the differential output (40 mV x 1 ns): the glitch may shift that update's average by 0.05 LSB (the M1 limit, 20 pV.s, is the same rule single-ended)"
spec::row metric glitch_skew_ps unit ps min 20.0 bench transient \
    cond "largest carry-bit skew (late or early, every carry step) at which |glitch_diff_pvs| stays <= 40 pV.s, from the impulses at 0 and +-25 ps (linear in skew), worst supply" \
    reason "a 5-bit register next to the block, one clock, each driver sized for its pin: ~10 ps clock skew + ~10 ps clock-to-output mismatch"
spec::row metric sndr_mid_loss_db unit dB max 2.37 bench transient \
    cond "64-point record sampled at mid-period (10 ns after each update): SNDR lost to the DAC's own error, 10 log(1 + P_err/P_q) against the ideal rounded record through the fitted pole, worst supply" \
    reason "the brief's 29 dB against the ideal record's 31.37 dB: the DAC may cost 2.37 dB (0.25 LSB rms), here where it can (the settled samples hide it)"
spec::row metric sndr_ct_loss_db unit dB max 0.15 bench transient \
    cond "held differential output, continuous time, Nyquist band (bins 1..32 of the record): SNDR lost to the DAC's own error against the ideal held record through the fitted pole, worst supply" \
    reason "a glitch at the row's limit (40 pV.s) on every update is 0.05 LSB rms in band: 10 log(1 + 0.05^2/0.072) = 0.15 dB"
