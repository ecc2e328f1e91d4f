# docs/hand/switch_length.tcl -- the switch pair's gate length
# (docs/hand_analysis.md 13.9). One unit source (low-Vt 14/5) fed by its
# reference through a replica switch of the same W/L, the on-switch's drain
# held at 0.1 V and at 0.5 V: NS at both, the DIBL slope dNS/dVout (the
# charge a unit moves when it changes sides is C_NS x slope x the outputs'
# difference), and the source's drain voltage left at the low supply's cold
# corners (VDD - NS against its Vdsat ~0.24 V, 13.9).
#   tclsh docs/hand/switch_length.tcl
source [file join [file dirname [info script]] .. .. flow common.tcl]
ix::need ngspice
set lib [ix::models]
set out [file join $ix::root build hand switch_length]
file mkdir $out; cd $out
set ::env(OMP_NUM_THREADS) 1
set sizes {{1 0.15} {2 0.15} {1 0.18} {1 0.2} {2 0.2} {2 0.25} {2 0.3} {3 0.5}}
set corners {{tt 27 1.8} {sf -40 1.62} {ss -40 1.62}}
puts [format "%-9s | %-30s | %-30s | %-30s" "W/L" {*}[lmap c $corners {format "%s %s C, %s V: NS  slope  VDD-NS" {*}$c}]]
set bad 0
foreach wl $sizes {
    lassign $wl w l
    set row [format "%-9s |" "$w/$l"]
    foreach ct $corners {
        lassign $ct c t vdd
        set d "* switch length\n.lib $lib $c\n.temp $t\nvdd vdd 0 $vdd\n"
        # reference through its replica; a floor on the ideal sink (flow/common.tcl ix::iref_sink)
        append d "iref vbp 0 10u\ndfl 0 vbp dfloor\n.model dfloor d\n"
        append d "XMREF nsr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=5\nXMRS vbp 0 nsr vdd sky130_fd_pr__pfet_01v8 w=$w l=$l\n"
        append d "XMCS ns vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=5\nXMSP outp 0 ns vdd sky130_fd_pr__pfet_01v8 w=$w l=$l\nvp outp 0 0.1\n"
        append d ".control\ndc vp 0.1 0.5 0.4\nlet nn = v(ns)\nlet a = nn\[0\]\necho \"@@ ns1 \$&a\"\nlet a = nn\[1\]\necho \"@@ ns5 \$&a\"\n.endc\n.end\n"
        ix::spit sl.spice $d
        catch {exec ngspice -b sl.spice 2>@1} log
        set v [dict create]
        foreach line [split $log \n] { if {[regexp {^@@ (\S+) (\S+)} $line -> k x]} { dict set v $k $x } }
        if {![dict exists $v ns1] || ![dict exists $v ns5]} { append row [format " %-30s |" MISSING]; incr bad; continue }
        set n1 [dict get $v ns1]; set n5 [dict get $v ns5]
        append row [format " %5.3f  %5.3f  %5.3f %11s |" $n1 [expr {($n5 - $n1) / 0.4}] [expr {$vdd - $n5}] ""]
    }
    puts $row
}
if {$bad} { puts "FAIL switch_length: $bad value(s) missing"; exit 1 }
