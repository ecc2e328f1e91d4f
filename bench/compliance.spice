* bench/compliance.spice -- output compliance at full scale (all units on
* OUTP), at VDD 1.8 V and at the low supply limit 1.62 V (the worst case:
* the switch source node sits a fixed |Vgs| above its 0 V gate, so the
* source loses the 0.18 V). The OUTP load's ammeter is swept upward,
* lifting v(outp) above the 0.62 V that full scale gives into 2 kOhm. The
* compliance voltage is the v(outp) at which the full-scale current has
* dropped by 0.5 LSB from its value at 0 V sweep (nominal load).
.control
* ---- compliance ----
foreach vsup 1.8 1.62
  alter vvdd dc = $vsup
  foreach b @BITS@
    alter vd$b dc = $vsup
  end
  dc vap 0 1.2 0.005
  let iout = i(vap)
  meas dc cp_ifs find iout at=0
  let drop = cp_ifs * (1 - 0.5 / @FSCODE@)
  meas dc cp_vcomp find v(outp) when iout=$&drop fall=1
  let vcomp = cp_vcomp
  echo "@@ compliance_v_$vsup $&vcomp"
  destroy
end
alter vvdd dc = 1.8
foreach b @BITS@
  alter vd$b dc = 0
end
.endc
