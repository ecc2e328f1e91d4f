* bench/iref.spice -- the IREF pin (docs/hand_analysis.md, section 12):
* its voltage with the contract's 10 uA (the fixture's ideal iiref) at
* VDD 1.62, 1.8, 1.98 V:  @@ iref_v_<vdd> <V(IREF)>
* The pin sits at VDD - |Vgs| of the reference, whatever the code (an
* operating point serves a clocked block too). bench/iref_sink.spice draws
* IREF through a transistor sink.
.control
* ---- iref ----
foreach vsup 1.62 1.8 1.98
  alter vvdd dc = $vsup
  op
  let vi = v(iref)
  echo "@@ iref_v_$vsup $&vi"
  destroy
end
.endc
