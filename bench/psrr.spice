* bench/psrr.spice -- supply rejection of the differential output at
* mid-scale (code 16: D4 high), AC of 1 V on VDD at 10 Hz (DC) and 1 MHz,
* at VDD 1.62, 1.8 and 1.98 V. The data drivers are powered from the same
* supply, so the high data level (vd4) carries the same AC as VDD; IREF is
* the fixture's ideal 10 uA (a user's sink is a high-impedance current).
*   @@ psrr_<f>_<vdd> <PSRR dB> = -20 log10 |v(outp) - v(outn)| / |v(vdd)|
.control
* ---- psrr ----
foreach vsup 1.62 1.8 1.98
  alter vvdd dc = $vsup
  foreach b @LOWBITS@
    alter vd$b dc = 0
  end
  alter vd@MSB@ dc = $vsup
  alter vvdd ac = 1
  alter vd@MSB@ ac = 1
  ac lin 1 10 10
  let p = -20 * log10(mag(v(outp) - v(outn)))
  echo "@@ psrr_dc_$vsup $&p"
  destroy
  ac lin 1 1e6 1e6
  let p = -20 * log10(mag(v(outp) - v(outn)))
  echo "@@ psrr_1m_$vsup $&p"
  destroy
  alter vvdd ac = 0
  alter vd@MSB@ ac = 0
end
alter vvdd dc = 1.8
alter vd@MSB@ dc = 0
.endc
