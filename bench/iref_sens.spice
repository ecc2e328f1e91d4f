* bench/iref_sens.spice -- sensitivity of the LSB to IREF: the fixture's
* ideal IREF set to 9, 10 and 11 uA (a +-10 % trim), codes 0 and 31,
* VDD 1.62, 1.8, 1.98 V.  @@raw sens <vdd> <iref uA> <code> <I(OUTP) nA>
* flow/char/metrics.tcl: S = (dLSB / LSB) / (dIREF / IREF), 1 for a DAC whose
* gain is IREF's.
.control
* ---- iref_sens ----
foreach vsup 1.62 1.8 1.98
  alter vvdd dc = $vsup
  foreach ir 9 10 11
    alter iiref dc = $ir * 1e-6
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
      echo "@@raw sens $vsup $ir $k $&ip"
      destroy
    end
  end
end
alter iiref dc = 10u
alter vvdd dc = 1.8
foreach b @BITS@
  alter vd$b dc = 0
end
.endc
