* bench/transient.spice -- the code sequence of flow/char/stimulus.tcl at
* 50 MS/s into 2 kOhm || 1 pF (bench/fixture.spice), every 20 ns, at the
* three supplies (the data levels follow: the PWL high level is the deck
* parameter vsup, set here with alterparam + reset):
*   settling part: 0 0 31 0 15 16 15 15   (steps 0->31, 31->0, 15->16, 16->15)
*   SNDR part:     2 lead-in + 64 samples of a coherently sampled sine
*   glitch part:   carry steps lo->hi->lo at the spec skews (every supply),
*                  then the rest of the bit-skew sweep (1.8 V, full form)
* Waveforms: tr_wave.txt (1.8 V), tr_wave_1v62.txt, tr_wave_1v98.txt.
* Settling, glitch impulse, SNDR (end-of-period, mid-period, continuous
* time) are computed by flow/char/metrics.tcl and flow/char/dynamic.tcl. The engine
* sets tr_step, tr_max (finer in the full form), tr_stop_1v8 (the whole
* sequence in the full form, up to the spec-skew glitch part in the short
* form), tr_stop_spec (end of the spec-skew glitch part) and tr_stop_rec
* (end of the record).
.control
* ---- transient ----
* glitch accuracy: the impulse is a few pV.s out of a 0.3 V waveform, so the
* timestep control must be tight (trtol 1, reltol 1e-4; flow/char/deck.tcl has
* the measured comparison against a 5 ps reference run); set after every
* reset, which restores the deck's options
alterparam vsup = 1.8
reset
option trtol=1 reltol=1e-4
alter vvdd dc = 1.8
tran $tr_step $tr_stop_1v8 0 $tr_max
wrdata tr_wave.txt v(outp) v(outn) i(vvdd)
meas tran tr_idd_avg avg i(vvdd) from=160n to=$tr_stop_rec
let idd_avg = -tr_idd_avg * 1e3
echo "@@ idd_tran_avg_ma $&idd_avg"
destroy all
alterparam vsup = 1.62
reset
option trtol=1 reltol=1e-4
alter vvdd dc = 1.62
tran $tr_step $tr_stop_spec 0 $tr_max
wrdata tr_wave_1v62.txt v(outp) v(outn) i(vvdd)
destroy all
alterparam vsup = 1.98
reset
option trtol=1 reltol=1e-4
alter vvdd dc = 1.98
tran $tr_step $tr_stop_spec 0 $tr_max
wrdata tr_wave_1v98.txt v(outp) v(outn) i(vvdd)
destroy all
alterparam vsup = 1.8
reset
alter vvdd dc = 1.8
.endc
