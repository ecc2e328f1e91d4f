* bench/rout.spice -- small-signal output resistance of OUTP at every code,
* at its operating point into the 2 kOhm load, VDD 1.62, 1.8 and 1.98 V.
* A 1 V AC source in the load's return (vap, 1 mHz: the 1 pF load and the
* internal capacitances are open) divides between R_load and Rout:
*   v = v(outp) = Rout / (Rout + 2k)  ->  G_out = (1 - v) / (2k v)
*   @@raw rout <vdd> <code> <G_out in nS>
* flow/char/metrics.tcl turns G_out(k) and the DC currents of bench/dc_transfer
* into Rout at full scale and the INL that finite Rout causes into 10 kOhm.
.control
* ---- rout ----
foreach vsup 1.62 1.8 1.98
  alter vvdd dc = $vsup
  alter vap ac = 1
  let k = 0
  while k < @NCODES@
    let r = k
    foreach b @BITS@
      alter vd$b dc = $vsup * (r % 2)
      let r = floor(r / 2)
    end
    ac lin 1 1e-3 1e-3
    let v = real(v(outp))
    let g = (1 - v) / (2000 * v) * 1e9
    echo "@@raw rout $vsup $&k $&g"
    destroy
    let k = k + 1
  end
  alter vap ac = 0
end
alter vvdd dc = 1.8
foreach b @BITS@
  alter vd$b dc = 0
end
.endc
