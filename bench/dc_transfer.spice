* bench/dc_transfer.spice -- DC transfer over all codes into the 2 kOhm
* loads of bench/fixture.spice, at VDD 1.8 V and at the supply limits
* 1.62 V and 1.98 V. One raw line per supply and code:
*   @@raw dc <vdd> <code> <I(OUTP)> <I(OUTN)> <I(VDD)>
* LSB, full scale, offset, gain error, DNL/INL (endpoint fit) and the
* worst-code supply current are computed by flow/metrics.tcl.
.control
* ---- dc_transfer ----
foreach vsup 1.8 1.62 1.98
  alter vvdd dc = $vsup
  let k = 0
  while k < @NCODES@
    let r = k
    foreach b @BITS@
      alter vd$b dc = $vsup * (r % 2)
      let r = floor(r / 2)
    end
    op
    * scale to nA so that echo's 6 significant digits resolve 1e-4 LSB
    let ip = i(vap) * 1e9
    let in = i(van) * 1e9
    let idd = -i(vvdd) * 1e9
    echo "@@raw dc $vsup $&k $&ip $&in $&idd"
    destroy
    let k = k + 1
  end
end
alter vvdd dc = 1.8
.endc
