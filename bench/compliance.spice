* bench/compliance.spice -- output compliance at code 31 (all units on
* OUTP). The OUTP load's ammeter is swept upward, lifting v(outp) above the
* 0.62 V that full scale gives into 2 kOhm. The compliance voltage is the
* v(outp) at which the full-scale current has dropped by 0.5 LSB from its
* value at 0 V sweep (nominal load).
.control
* ---- compliance ----
alter vd0 dc = 1.8
alter vd1 dc = 1.8
alter vd2 dc = 1.8
alter vd3 dc = 1.8
alter vd4 dc = 1.8
dc vap 0 1.2 0.005
let iout = i(vap)
meas dc cp_ifs find iout at=0
let drop = cp_ifs * (1 - 0.5 / 31)
meas dc cp_vcomp find v(outp) when iout=$&drop fall=1
let vcomp = cp_vcomp
echo "@@ compliance_v $&vcomp"
destroy
foreach b 0 1 2 3 4
  alter vd$b dc = 0
end
.endc
