# flow/cosim/bench.tcl -- the co-simulation benches (library; sourced after
# flow/common.tcl): the stimulus, and one deck writer for the two views of
# the block that are compared code by code:
#   tran   the all-transistor block (the block's top netlist, X1)
#   cosim  the block's analog core (a subcircuit of the SAME netlist file,
#          not a copy) driven by the Verilog of the digital part in
#          ngspice's d_cosim through adc/dac bridges
#   edge   a small deck that measures the transistor flip-flop's output
#          edges at the corner; the cosim deck's dac_bridge takes them
# Ideal sources (supply, IREF sink, data and clock drivers) and the loads
# (2 kOhm || 1 pF on each output, returned through 0 V ammeters) live only
# here, in the bench.
#
# Timing (every deck): period T (20 ns, 50 MS/s, the block's rate, in the
# step decks; 15 ns in the staircase, see "periods"). Code n of the
# sequence is on the data pins from n T (200 ps edges); CLK rises at
# n T + T/2 (half a period of set-up; 200 ps edges), so the output for
# code n is valid from that edge to the next. Each code is read 0.2 ns
# before the next CLK edge, and the block's flip-flops hold a defined
# state (they have none in a DC operating point). Every sequence
# starts with two lead-in periods of code 0 (the first edge defines the
# flops' state).
# Two decks per view: "dc", the staircase 0..63 (DC per code), and
# "step", the steps whose settling and glitch are compared (full form:
# every step pair of the descriptor; short form: its one short step), each
# step's first code held at least one period before it.
namespace eval cbench {
    variable vdd   1.8
    variable edge  200e-12
    # the period of each kind of deck. step: 20 ns, the block's 50 MS/s.
    # dc: 15 ns; a code is read 14.7 ns after its edge, 7 tau of the load
    # with the core's own output capacitance (tau ~2.08 ns, from the
    # full-scale step): a 1 LSB staircase step has settled to ~9e-4 LSB
    # (<< 0.01 LSB) and the two views' residuals differ by less than
    # (their switching-time difference / tau) of that, ~1.3e-4 LSB. The
    # staircase is the bulk of the short form's time: 25 % saved
    variable periods {dc 15e-9 step 20e-9}
    variable T     20e-9
    variable RL    2000.0
    variable CL    1e-12
    variable tread 0.2e-9
    # time step control, the same in both views so that they integrate
    # alike (docs/cosim.md, measured at tt 27 on the 7->8 carry):
    #   method=gear  the trapezoidal rule rings on the flip-flop outputs
    #                (lines undershot to -0.1 V and back, a numerical
    #                oscillation) and moved the transistor glitch by 1.8 pV s
    #   reltol=1e-4  in the step decks: at 1e-3 the glitch moved by
    #                1.1 pV s. The staircase keeps ngspice's 1e-3: its
    #                readings are settled levels (1e-3 and 1e-4 agree to
    #                2e-4 LSB) and it runs in half the iterations
    #   tmax 2 ns plus a grid of forced time points (cbench::grid): 100 ps
    #                through every evaluated step's period (finer, 50 ps,
    #                changed the glitch by < 0.1 pV s), and the CLK edge
    #                and the read time of every period
    variable options {dc ".option method=gear" step ".option method=gear reltol=1e-4"}
    variable tmax  2e-9
    variable grid  100e-12
}

# ---- the code sequence ---------------------------------------------------------
# kind dc: {codes {}}; kind step: {codes steps}, steps a list of
# {index from to} (index = the period of the new code). form: full|short.
proc cbench::sequence {kind form} {
    set cs [ix::b cosim]
    set codes {0 0}
    if {$kind eq "dc"} {
        for {set c 0} {$c < [ix::b ncodes]} {incr c} { lappend codes $c }
        return [list $codes {}]
    }
    set pairs [expr {$form eq "short" ? [dict get $cs short] : [dict get $cs steps]}]
    set steps {}
    foreach {a b} $pairs {
        if {[lindex $codes end] != $a} { lappend codes $a }
        lappend codes $b
        lappend steps [list [expr {[llength $codes] - 1}] $a $b]
    }
    return [list $codes $steps]
}
# set the period for a kind of deck (writers and readers call it first)
proc cbench::use {kind} { variable T; variable periods; set T [dict get $periods $kind] }
# times of period n: the CLK edge's 50 % point, and the read time
proc cbench::t_clk {n} { variable T; variable edge; return [expr {$n * $T + $T / 2 + $edge / 2}] }
proc cbench::t_read {n} { variable T; variable tread; return [expr {($n + 1) * $T + $T / 2 - $tread}] }
proc cbench::t_stop {codes} { return [expr {[cbench::t_read [expr {[llength $codes] - 1}]] + 0.1e-9}] }

# PWL of data bit b over the sequence
proc cbench::pwl {codes b} {
    variable vdd; variable edge; variable T
    set prev [expr {([lindex $codes 0] >> $b) & 1}]
    set pts [list 0 [expr {$prev * $vdd}]]
    for {set i 1} {$i < [llength $codes]} {incr i} {
        set bit [expr {([lindex $codes $i] >> $b) & 1}]
        if {$bit != $prev} {
            set t0 [expr {$i * $T}]
            lappend pts [format %.5e $t0] [expr {$prev * $vdd}] [format %.5e [expr {$t0 + $edge}]] [expr {$bit * $vdd}]
            set prev $bit
        }
    }
    return "pwl([join $pts { }])"
}

# node of a retimed line in a view: inside the block instance X1 for the
# transistor view, a bench node (dac_bridge output) for the cosim view
proc cbench::linenode {view line} {
    return [expr {$view eq "tran" ? "x1.[string tolower $line]" : [string tolower $line]}]
}
proc cbench::lines {} { return [dict keys [dict get [ix::b cosim] lines]] }

# deck header: models at the corner, the block's netlist, options
proc cbench::header {title corner temp kind} {
    set d "* $title -- written by flow/cosim (ix::block [set ix::block]), $corner [expr {$temp}] C\n"
    append d ".lib [ix::models] $corner\n.temp $temp\n"
    append d ".include [ix::bnet]\n"
    append d "[dict get $cbench::options $kind]\n"
    return $d
}

# the bench's ideal sources: supply, IREF sink, CLK, data pins
proc cbench::sources {codes} {
    variable vdd; variable edge; variable T
    set d "* ideal sources (bench only)\nvvdd vdd 0 $vdd\n[ix::iref_sink iiref iref]"
    append d "vclk clk 0 pulse(0 $vdd [format %.5e [expr {$T / 2}]] $edge $edge [format %.5e [expr {$T / 2 - $edge}]] [format %.5e $T])\n"
    for {set b 0} {$b < [ix::b bits]} {incr b} { append d "vd$b d$b 0 [cbench::pwl $codes $b]\n" }
    return $d
}
# forced time points (breakpoints of a PWL source that drives only its own
# resistor): the CLK edge's 50 % point of every period (the adc_bridge
# samples CLK at the analog time points: one at the crossing puts the
# Verilog clock edge there, not at the next step), the read time of every
# period, and a 100 ps grid through the evaluated periods
proc cbench::grid {codes steps} {
    variable grid
    set ts {}
    for {set n 0} {$n < [llength $codes]} {incr n} { lappend ts [cbench::t_clk $n] [cbench::t_read $n] }
    foreach s $steps {
        set n [lindex $s 0]
        set tc [cbench::t_clk $n]
        for {set k -3} {$tc + $k * $grid < [cbench::t_read $n]} {incr k} { lappend ts [expr {$tc + $k * $grid}] }
    }
    set pts {0 0}; set v 0; set last 0
    foreach t [lsort -real -unique $ts] {
        if {$t - $last < 1e-12} continue
        set v [expr {1 - $v}]; lappend pts [format %.6e $t] $v; set last $t
    }
    return "* time grid (bench only: a PWL source into its own resistor, no part\n* of the circuit; its corners are the simulator's breakpoints)\nvgrid grid 0 pwl([join $pts { }])\nrgrid grid 0 1k\n"
}
proc cbench::loads {} {
    variable RL; variable CL
    return "* loads: 2 kOhm || 1 pF per output, 0 V ammeters in the returns\nRp outp ap $RL\nvap ap 0 0\nCp outp 0 $CL\nRn outn an $RL\nvan an 0 0\nCn outn 0 $CL\n"
}
proc cbench::control {codes view} {
    variable tmax
    set vecs {v(outp) v(outn) i(vap) i(van) v(clk)}
    foreach l [cbench::lines] { lappend vecs "v([cbench::linenode $view $l])" }
    set d ".control\nset wr_singlescale\nset wr_vecnames\n"
    append d "tran 10p [format %.5e [cbench::t_stop $codes]] 0 $tmax\n"
    append d "wrdata wave.txt [join $vecs { }]\nrusage totiter\necho \"@@end\"\n.endc\n.end\n"
    return $d
}

# the all-transistor block: the top subcircuit on the contract pins
proc cbench::deck_tran {corner temp kind codes steps} {
    cbench::use $kind
    set d [cbench::header "all-transistor [ix::b subckt], $kind deck" $corner $temp $kind]
    append d [cbench::sources $codes]
    set pins {}
    foreach p [ix::b pins] {
        lappend pins [switch -- $p { VSS { string cat 0 } default { string tolower $p } }]
    }
    append d "X1 [join $pins { }] [ix::b subckt]\n" [cbench::loads] [cbench::grid $codes $steps] [cbench::control $codes tran]
    return $d
}

# the co-simulated block. model: dict from cosimenv::build (so, inputs,
# outputs); edges: dict rise/fall (s, 10-90 %) of the transistor
# flip-flop output at this corner
proc cbench::deck_cosim {corner temp kind codes steps model edges} {
    cbench::use $kind
    variable vdd
    set cs [ix::b cosim]
    set d [cbench::header "co-simulated [ix::b subckt], $kind deck: Verilog [dict get $cs top] in d_cosim + transistor [dict get $cs core]" $corner $temp $kind]
    append d [cbench::sources $codes]
    set ins [dict get $model inputs]; set outs [dict get $model outputs]
    foreach l [cbench::lines] { if {$l ni $outs} { ix::die "the Verilog top [dict get $cs top] has no output $l (outputs: $outs)" } }
    set ana_in [lmap p $ins {string tolower $p}]
    set dig_in [lmap p $ins {string cat [string tolower $p] _d}]
    set dig_out [lmap p $outs {string cat [string tolower $p] _d}]
    set ana_out [lmap p $outs {cbench::linenode cosim $p}]
    # the dac_bridge ramps linearly from 0 to 100 % in t_rise: the
    # flip-flop's 10-90 % time is 0.8 of it
    set tr [expr {[dict get $edges rise] / 0.8}]; set tf [expr {[dict get $edges fall] / 0.8}]
    append d "* analog -> digital: threshold VDD/2. adc_bridge's own delay defaults\n"
    append d "* to 1 ns (measured): 1 ps here, so the digital part sees CLK and the data\n"
    append d "* when the analog pins cross VDD/2\n"
    append d "aadc \[[join $ana_in { }]\] \[[join $dig_in { }]\] ix_adc\n"
    append d ".model ix_adc adc_bridge(in_low=[expr {$vdd / 2}] in_high=[expr {$vdd / 2}] rise_delay=1p fall_delay=1p)\n"
    append d "* the digital part: ONE d_cosim instance in the deck (d_cosim cannot hold\n"
    append d "* two; [dict get $cs top] is the one top that wraps the decoder and the\n"
    append d "* flip-flops). delay=1p: d_cosim's default output delay is 1 ns, which\n"
    append d "* would put the Verilog flip-flops 1 ns behind the transistor ones;\n"
    append d "* 1 ps is the smallest it takes, so the Verilog switches at the clock\n"
    append d "* edge (ideal timing, compared against the transistor clock-to-Q)\n"
    append d "adig \[[join $dig_in { }]\] \[[join $dig_out { }]\] null ix_dig\n"
    append d ".model ix_dig d_cosim simulation=\"[dict get $model so]\" delay=1p\n"
    append d "* digital -> analog: the retimed lines at CMOS levels, with the edges of\n"
    append d "* the transistor flip-flop at this corner (10-90 % rise [format %.1f [expr {[dict get $edges rise] * 1e12}]] ps,\n"
    append d "* fall [format %.1f [expr {[dict get $edges fall] * 1e12}]] ps, flow/cosim/bench.tcl edge deck)\n"
    append d "adac \[[join $dig_out { }]\] \[[join $ana_out { }]\] ix_dac\n"
    append d ".model ix_dac dac_bridge(out_low=0 out_high=$vdd out_undef=0 t_rise=[format %.4e $tr] t_fall=[format %.4e $tf])\n"
    # the core on its pins: supplies, reference, lines, outputs
    set pins {}
    foreach p [dict get $cs core_pins] {
        if {$p eq "VSS"} { lappend pins 0
        } elseif {$p in [cbench::lines]} { lappend pins [cbench::linenode cosim $p]
        } else { lappend pins [string tolower $p] }
    }
    append d "Xcore [join $pins { }] [dict get $cs core]\n" [cbench::loads] [cbench::grid $codes $steps] [cbench::control $codes cosim]
    return $d
}

# the transistor flip-flop's output edge at the corner: one flip-flop of
# the block driving the load of one retimed line, clocked through the
# block's clock buffer (cells named by the descriptor's flop, lineload,
# clkbuf); D toggles, Q rises then falls.
proc cbench::deck_edge {corner temp} {
    variable vdd; variable edge; variable T
    cbench::use step
    set cs [ix::b cosim]
    set d [cbench::header "flip-flop output edge" $corner $temp step]
    append d "vvdd vdd 0 $vdd\n"
    append d "vclk clk 0 pulse(0 $vdd [format %.5e [expr {$T / 2}]] $edge $edge [format %.5e [expr {$T / 2 - $edge}]] [format %.5e $T])\n"
    append d "vd d 0 pwl(0 0 [format %.5e $T] 0 [format %.5e [expr {$T + $edge}]] $vdd [format %.5e [expr {2 * $T}]] $vdd [format %.5e [expr {2 * $T + $edge}]] 0)\n"
    set n clk; set i 0
    foreach c [dict get $cs clkbuf] { append d "XCB$i vdd 0 $n ck$i $c\n"; set n ck$i; incr i }
    append d "XF vdd 0 $n d q [dict get $cs flop]\n"
    lassign [dict get $cs lineload] cell nload
    for {set i 0} {$i < $nload} {incr i} { append d "XL$i vdd 0 q $cell\n" }
    append d ".control\ntran 5p [format %.5e [expr {3 * $T + $T / 2}]] 0 20p\n"
    set lo [expr {0.1 * $vdd}]; set hi [expr {0.9 * $vdd}]
    append d "meas tran r10 when v(q)=$lo rise=1\nmeas tran r90 when v(q)=$hi rise=1\n"
    append d "meas tran f90 when v(q)=$hi fall=1\nmeas tran f10 when v(q)=$lo fall=1\n"
    append d "let rise = r90 - r10\nlet fall = f10 - f90\necho \"@@edge \$&rise \$&fall\"\necho \"@@end\"\n.endc\n.end\n"
    return $d
}
