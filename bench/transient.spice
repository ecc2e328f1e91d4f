* bench/transient.spice -- the code sequence of flow/char/stimulus.tcl at
* 50 MS/s into 2 kOhm || 1 pF (bench/fixture.spice), every 20 ns, at the
* three supplies (the data levels follow: the PWL high level is the deck
* parameter vsup, set here with alterparam + reset):
*   settling part: 0 0 FS 0 h-1 h h-1 h-1   (steps 0->FS, FS->0, h-1->h, h->h-1)
*   glitch part:   carry steps lo->hi->lo at the spec skews
*   record:        2 lead-in + 64 samples of a coherently sampled sine
*   skew sweep:    the rest of the bit-skew sweep (full form, 1.8 V)
* Waveforms: tr_wave.txt (1.8 V), tr_wave_1v62.txt, tr_wave_1v98.txt.
* Settling, glitch impulse, SNDR (end-of-period, mid-period, continuous
* time) are computed by flow/char/metrics.tcl and flow/char/dynamic.tcl. The
* engine sets tr_step, tr_max (finer in the full form), the stop time of
* each supply's run (tr_stop_1v8, tr_stop_1v62, tr_stop_1v98: how far the
* form takes it, stim::plan; tr_run_1v8 / tr_run_1v62 / tr_run_1v98 = 0: not
* in this deck: another part of the corner's run has it, or the form has
* no run at that supply) and the record's span (tr_rec_from, tr_rec_to:
* lead-in start to record end) for the average supply current, measured
* when the 1.8 V run covers the record (tr_rec_1v8 = 1; form spec stops
* after the glitch part).
.control
* ---- transient ----
* glitch accuracy: the impulse is a few pV.s out of a 0.3 V waveform, so the
* timestep control must be tight (trtol 1, reltol 1e-4; flow/char/deck.tcl has
* the measured comparison against a 5 ps reference run); set after every
* reset, which restores the deck's options. Newton's tolerances 100x and
* 10x tighter than ngspice's (vntol 10 nV, abstol 1e-13 A): a truncation
* error that tight asks for charges cleaner than Newton solves them at the
* small internal nodes with the defaults; at the end of a data edge (a slope
* break, the order reset to 1) the estimate made of that noise kept asking
* for a smaller step until ngspice stopped ("Timestep too small": extracted
* ixsteer at ff 27 and tt 125 C, 1.98 V, and ss 125 C on another machine)
* or stalled. vntol 0.1 uV alone cured ff 27, not tt 125. Against the
* default tolerances (extracted, tt 27 and 125 C): the glitch rows move by
* <= 0.14 pV.s and the skew row by 0.4 ps, the sweep's +-200 ps points by up
* to 2.1 of ~150 pV.s, SNDR by < 0.001 dB; run time +8 % (docs/notes.md).
let tr_do = $tr_run_1v8
if tr_do = 1
alterparam vsup = 1.8
reset
option trtol=1 reltol=1e-4 vntol=1e-8 abstol=1e-13
alter vvdd dc = 1.8
save v(outp) v(outn) i(vvdd)
tran $tr_step $tr_stop_1v8 0 $tr_max
wrdata tr_wave.txt v(outp) v(outn) i(vvdd)
let tr_rec = $tr_rec_1v8
if tr_rec = 1
meas tran tr_idd_avg avg i(vvdd) from=$tr_rec_from to=$tr_rec_to
let idd_avg = -tr_idd_avg * 1e3
echo "@@ idd_tran_avg_ma $&idd_avg"
end
destroy all
delete all
end
let tr_do = $tr_run_1v62
if tr_do = 1
alterparam vsup = 1.62
reset
option trtol=1 reltol=1e-4 vntol=1e-8 abstol=1e-13
alter vvdd dc = 1.62
save v(outp) v(outn) i(vvdd)
tran $tr_step $tr_stop_1v62 0 $tr_max
wrdata tr_wave_1v62.txt v(outp) v(outn) i(vvdd)
destroy all
delete all
end
let tr_do = $tr_run_1v98
if tr_do = 1
alterparam vsup = 1.98
reset
option trtol=1 reltol=1e-4 vntol=1e-8 abstol=1e-13
alter vvdd dc = 1.98
save v(outp) v(outn) i(vvdd)
tran $tr_step $tr_stop_1v98 0 $tr_max
wrdata tr_wave_1v98.txt v(outp) v(outn) i(vvdd)
destroy all
delete all
end
alterparam vsup = 1.8
reset
alter vvdd dc = 1.8
.endc
