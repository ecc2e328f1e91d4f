* bench/transient.spice -- the code sequence of flow/stimulus.tcl at
* 50 MS/s into 2 kOhm || 1 pF (bench/fixture.spice), every 20 ns:
*   settling part: 0 0 31 0 15 16 15 15   (steps 0->31, 31->0, 15->16, 16->15)
*   SNDR part:     2 lead-in + 64 samples of a coherently sampled sine
* The waveform goes to tr_wave.txt; settling time, glitch area, SNDR and
* SFDR are computed by flow/metrics.tcl. The engine sets tr_step, tr_max
* (finer in the full form) and tr_stop.
.control
* ---- transient ----
tran $tr_step $tr_stop 0 $tr_max
wrdata tr_wave.txt v(outp) v(outn) i(vvdd)
meas tran tr_idd_avg avg i(vvdd) from=160n to=$tr_stop
let idd_avg = -tr_idd_avg * 1e3
echo "@@ idd_tran_avg_ma $&idd_avg"
destroy
.endc
