# flow/char/codes.tcl -- how a bench applies codes and reads the DC output
# of the current block (flow/common.tcl, ix::b). One raw line per supply
# and code, whatever the block:
#   @@raw dc <vdd> <code> <I(OUTP) nA> <I(OUTN) nA> <I(VDD) nA>
# An unclocked block (ixsteer) is read in operating points: the data pins
# steer the units directly. A clocked block (ixsteer6) holds its code in
# flip-flops, which have no defined state in an operating point (a static
# latch is bistable): it is read as a clocked staircase, one transient per
# supply. Code k is applied at k Ts, clocked in at k Ts + Ts/2 and read
# just before the next clock edge, Ts - 0.1 ns later: with the 2 kOhm ||
# 1 pF load (tau 2 ns) and the flip-flop's clock-to-Q (< 0.5 ns) the
# output has settled for more than 9 tau, to better than 1e-4 of the
# 1 LSB step between neighbouring codes.
namespace eval codes {
    variable Ts 20e-9      ;# staircase period (the 50 MS/s update period)
    variable edge 300e-12  ;# data and clock edges of the bench drivers
    variable sh_steps 7    ;# bisection steps of set-up/hold (deck::build sets it per form)
}

# the bench's clock source for a clocked block (else ""): rising edges at
# i T + T/2, T the update period, so the data (changed at i T) has half a
# period of set-up. The high level is the deck parameter vsup.
proc codes::clock_line {T edge} {
    set clk [ix::b clock]
    if {$clk eq ""} { return "" }
    set hi [format %.4e [expr {$T / 2 - $edge}]]
    return "vclk [string tolower $clk] 0 dc 0 pulse(0 {vsup} [format %.4e [expr {$T / 2}]] $edge $edge $hi [format %.4e $T])"
}

# control text: DC transfer over all codes at each supply of vsups
proc codes::sweep {vsups} {
    if {[ix::b clock] eq ""} { return [codes::sweep_op $vsups] }
    return [codes::sweep_clocked $vsups]
}

proc codes::sweep_op {vsups} {
    set bits {}; for {set b 0} {$b < [ix::b bits]} {incr b} { lappend bits $b }
    return "foreach vsup $vsups
  alter vvdd dc = \$vsup
  let k = 0
  while k < [ix::b ncodes]
    let r = k
    foreach b $bits
      alter vd\$b dc = \$vsup * (r % 2)
      let r = floor(r / 2)
    end
    op
    * scale to nA so that echo's 6 significant digits resolve 1e-4 LSB
    let ip = i(vap) * 1e9
    let in = i(van) * 1e9
    let idd = -i(vvdd) * 1e9
    echo \"@@raw dc \$vsup \$&k \$&ip \$&in \$&idd\"
    destroy
    let k = k + 1
  end
end
alter vvdd dc = 1.8
foreach b $bits
  alter vd\$b dc = 0
end
"
}

# PWL vector of data bit b for a staircase through the codes (default all,
# in order) at level v: code i of the list is applied at i Ts
proc codes::stair_pwl {b v {codes {}}} {
    variable Ts; variable edge
    if {$codes eq {}} { set codes [codes::all] }
    set prev [expr {([lindex $codes 0] >> $b) & 1}]
    set pts [list 0 [expr {$prev * $v}]]
    for {set i 1} {$i < [llength $codes]} {incr i} {
        set bit [expr {([lindex $codes $i] >> $b) & 1}]
        if {$bit != $prev} {
            set t0 [expr {$i * $Ts}]
            lappend pts [format %.4e $t0] [expr {$prev * $v}] [format %.4e [expr {$t0 + $edge}]] [expr {$bit * $v}]
            set prev $bit
        }
    }
    return $pts
}
proc codes::all {} { set l {}; for {set k 0} {$k < [ix::b ncodes]} {incr k} { lappend l $k }; return $l }
# read instant of code i of a staircase: just before the clock edge that
# follows the one that loaded it; stop time of a staircase of n codes
proc codes::read_time {i} { variable Ts; return [format %.4e [expr {($i + 1.5) * $Ts - 0.1e-9}]] }
proc codes::stair_stop {n} { variable Ts; return [format %.4e [expr {($n + 0.5) * $Ts}]] }
# the alter line of the bench clock at level v (rising edges at i Ts + Ts/2)
proc codes::clock_alter {src v} {
    variable Ts; variable edge
    return "alter @$src\[pulse\] = \[ 0 $v [format %.4e [expr {$Ts / 2}]] $edge $edge [format %.4e [expr {$Ts / 2 - $edge}]] [format %.4e $Ts] \]"
}

proc codes::sweep_clocked {vsups} {
    set n [ix::b ncodes]
    set clk [string tolower [ix::b clock]]
    # levels are altered as numbers (no alterparam + reset per supply: a
    # reset re-expands the netlist, ~10 s); one reset at the end restores
    # the sources of the netlist for the next bench
    set t "* clocked staircase of all $n codes (flow/char/codes.tcl)\n"
    foreach v $vsups {
        append t "alter vvdd dc = $v\n[codes::clock_alter v$clk $v]\n"
        for {set b 0} {$b < [ix::b bits]} {incr b} {
            append t "alter @vd$b\[pwl\] = \[ [codes::stair_pwl $b $v] \]\n"
        }
        # tmax 1 ns: the read values differ by < 0.001 LSB from a 0.2 ns
        # run (measured on ixsteer6 at tt 27); the code is read settled
        # only the read currents are kept (every node's vector of a
        # 64-code transient is ~1 GB on the extracted view); `delete all`
        # drops the save list again for the benches that follow
        append t "save i(vap) i(van) i(vvdd)\ntran 200p [codes::stair_stop $n] 0 1n\ndelete all\n"
        for {set k 0} {$k < $n} {incr k} {
            set ts [codes::read_time $k]
            append t "meas tran dcp$k find i(vap) at=$ts\nmeas tran dcn$k find i(van) at=$ts\nmeas tran dcd$k find i(vvdd) at=$ts\n"
            append t "let ip = dcp$k * 1e9\nlet in = dcn$k * 1e9\nlet idd = -dcd$k * 1e9\n"
            append t "echo \"@@raw dc $v $k \$&ip \$&in \$&idd\"\n"
        }
        append t "destroy all\n"
    }
    append t "alterparam vsup = 1.8\nreset\n"
    return $t
}

# ---- set-up and hold of a clocked block -----------------------------------
# Bisection in the control language, one short transient per step. The
# clock rises at 2 ns (loads the known old value) and at tc = 8 ns (the
# edge under test); the output is read at tc + 6 ns (3 tau: a captured bit
# of weight w has moved the output past w/2 LSB). Times are taken between
# the 50 % points of the data and clock edges.
#   set-up: D_b rises ts before tc; captured when I(OUTP) > w/2 LSB; the
#           set-up time is the smallest ts that captures (bisection over
#           [-1, 2] ns, 7 steps: 23 ps, the passing end reported)
#   hold:   D_b (high since 0) falls th after tc; the old 1 must stay
#           captured; the hold time is the smallest th that keeps it
#           (over [-2, 2] ns, 7 steps: 31 ps)
# The CI forms (short, nominal) bisect in 4 steps (188 / 250 ps): the
# passing end is an upper bound of the set-up or hold time, so the rows'
# 2 ns maximum is held with the coarser figure (ixsteer6: 0.05..0.16 ns
# at 7 steps); 6 short transients per figure instead of 9 (each bisection
# ~5 min of one core per corner at 7 steps).
# (ok passes through a shell variable: `destroy all` removes the tran
# plot and the vectors made in it.) Both ends of each interval are simulated first: a set-up that does not
# fail at -1 ns or pass at 2 ns prints nothing (the figure is missing, a
# FAIL), never a number from a broken bisection.
# Bits: D0 (the shortest path, straight to a flip-flop) and the MSB (the
# decoder's deepest path). Supplies: set-up at 1.62 V (slowest gates),
# hold at 1.98 V (fastest); every corner of the run.
#   @@ setup_d<b> <ns>     @@ hold_d<b> <ns>
proc codes::setup_hold {} {
    variable edge; variable sh_steps
    if {[ix::b clock] eq ""} { return "* unclocked block: no set-up or hold\n" }
    set clk [string tolower [ix::b clock]]
    set nb [ix::b bits]; set lsb [ix::b lsb]
    set e2 [expr {$edge / 2}]
    set tc 8e-9; set tr 14e-9
    set t "* set-up and hold (flow/char/codes.tcl)\n"
    foreach {kind v lo hi} {setup 1.62 -1e-9 2e-9 hold 1.98 -2e-9 2e-9} {
        append t "alter vvdd dc = $v\n"
        # clock: 50 % points at 2 ns and 8 ns, period 6 ns
        append t "alter @v$clk\[pulse\] = \[ 0 $v [format %.4e [expr {2e-9 - $e2}]] $edge $edge 2.7e-9 6e-9 \]\n"
        foreach b [list 0 [expr {$nb - 1}]] {
            set thr [expr {0.5 * (1 << $b) * $lsb}]
            for {set k 0} {$k < $nb} {incr k} {
                if {$k != $b} { append t "alter @vd$k\[pwl\] = \[ 0 0 1e-9 0 \]\n" }
            }
            # one trial at offset x: data edge 50 % point at tc - x (set-up)
            # or tc + x (hold); ok = 1 when the right value is captured
            set trial [list "  let ta = [expr {$kind eq "setup" ? "$tc - x - $e2" : "$tc + x - $e2"}]" \
                            "  let tb = ta + $edge" \
                            "  alter @vd$b\[pwl\] = \[ 0 [expr {$kind eq "setup" ? 0 : $v}] \$&ta [expr {$kind eq "setup" ? 0 : $v}] \$&tb [expr {$kind eq "setup" ? $v : 0}] \]" \
                            "  save i(vap)" \
                            "  tran 20p $tr 0 50p" \
                            "  delete all" \
                            "  meas tran shi find i(vap) at=$tr" \
                            "  let okv = shi gt $thr" \
                            "  set okflag = \"\$&okv\"" \
                            "  destroy all" \
                            "  let ok = \$okflag"]
            append t "let x = $lo\n[join $trial \n]\nlet oklo = ok\n"
            append t "let x = $hi\n[join $trial \n]\nlet okhi = ok\n"
            append t "let lo = $lo\nlet hi = $hi\nlet it = 0\n"
            append t "if okhi = 1\n if oklo = 0\n  while it < $sh_steps\n   let x = (lo + hi) / 2\n[join $trial \n]\n"
            append t "   if ok = 1\n    let hi = x\n   else\n    let lo = x\n   end\n   let it = it + 1\n  end\n"
            append t "  let res = hi * 1e9\n  echo \"@@ ${kind}_d$b \$&res\"\n end\nend\n"
        }
    }
    append t "alterparam vsup = 1.8\nreset\n"
    return $t
}
