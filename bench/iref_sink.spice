* bench/iref_sink.spice -- a realistic on-chip sink in place of the ideal
* IREF source (docs/hand_analysis.md, section 12): an nfet_01v8 W/L 4/2
* mirror whose diode is fed by an ideal 10 uA from VDD (the user's own
* reference; ideal sources live in benches only). Codes 0 and full scale
* at the three supplies, in operating points (unclocked blocks):
*    @@raw sink <vdd> <code> <I(OUTP) nA> <V(IREF)> <I(sink) nA>
*    While the other benches run the sink is off: no current into its
*    diode (its gate sits at 0 V) and its source (vsks) held at 1.98 V, so
*    the copy is reverse-biased and draws only junction leakage from IREF.
isk vdd skg dc 0
Xskd skg skg 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2
Xskc iref skg sks 0 sky130_fd_pr__nfet_01v8 w=4 l=2
vsks sks 0 1.98
.control
* ---- iref_sink ----
alter iiref dc = 0
alter isk dc = 10u
alter vsks dc = 0
foreach vsup 1.62 1.8 1.98
  alter vvdd dc = $vsup
  foreach k 0 @FSCODE@
    foreach b @BITS@
      alter vd$b dc = 0
    end
    if $k = @FSCODE@
      foreach b @BITS@
        alter vd$b dc = $vsup
      end
    end
    op
    let ip = i(vap) * 1e9
    let vi = v(iref)
    let isnk = i(vsks) * 1e9
    echo "@@raw sink $vsup $k $&ip $&vi $&isnk"
    destroy
  end
end
alter iiref dc = 10u
alter isk dc = 0
alter vsks dc = 1.98
alter vvdd dc = 1.8
foreach b @BITS@
  alter vd$b dc = 0
end
.endc
