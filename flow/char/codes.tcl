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

# PWL vector of data bit b for the staircase of all codes at level v
proc codes::stair_pwl {b v} {
    variable Ts; variable edge
    set pts [list 0 [expr {0}]]
    set prev 0
    for {set k 1} {$k < [ix::b ncodes]} {incr k} {
        set bit [expr {($k >> $b) & 1}]
        if {$bit != $prev} {
            set t0 [expr {$k * $Ts}]
            lappend pts [format %.4e $t0] [expr {$prev * $v}] [format %.4e [expr {$t0 + $edge}]] [expr {$bit * $v}]
            set prev $bit
        }
    }
    return $pts
}

proc codes::sweep_clocked {vsups} {
    variable Ts; variable edge
    set n [ix::b ncodes]
    set stop [format %.4e [expr {($n + 0.5) * $Ts}]]
    set clk [string tolower [ix::b clock]]
    # levels are altered as numbers (no alterparam + reset per supply: a
    # reset re-expands the netlist, ~10 s); one reset at the end restores
    # the sources of the netlist for the next bench
    set t "* clocked staircase of all $n codes (flow/char/codes.tcl)\n"
    foreach v $vsups {
        append t "alter vvdd dc = $v\n"
        append t "alter @v$clk\[pulse\] = \[ 0 $v [format %.4e [expr {$Ts / 2}]] $edge $edge [format %.4e [expr {$Ts / 2 - $edge}]] [format %.4e $Ts] \]\n"
        for {set b 0} {$b < [ix::b bits]} {incr b} {
            append t "alter @vd$b\[pwl\] = \[ [codes::stair_pwl $b $v] \]\n"
        }
        # tmax 1 ns: the read values differ by < 0.001 LSB from a 0.2 ns
        # run (measured on ixsteer6 at tt 27); the code is read settled
        append t "tran 200p $stop 0 1n\n"
        for {set k 0} {$k < $n} {incr k} {
            set ts [format %.4e [expr {($k + 1.5) * $Ts - 0.1e-9}]]
            append t "meas tran dcp$k find i(vap) at=$ts\nmeas tran dcn$k find i(van) at=$ts\nmeas tran dcd$k find i(vvdd) at=$ts\n"
            append t "let ip = dcp$k * 1e9\nlet in = dcn$k * 1e9\nlet idd = -dcd$k * 1e9\n"
            append t "echo \"@@raw dc $v $k \$&ip \$&in \$&idd\"\n"
        }
        append t "destroy all\n"
    }
    append t "alterparam vsup = 1.8\nreset\n"
    return $t
}
