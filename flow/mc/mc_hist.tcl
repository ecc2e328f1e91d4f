# flow/mc/mc_hist.tcl -- histogram of the per-run worst |DNL| and |INL| of the
# MC corners (runs.tsv) with gnuplot -> PNG. Deterministic for fixed data.
source [file join [file dirname [info script]] .. common.tcl]

namespace eval mchist { variable bin 0.004 }

# column values of runs.tsv: col 2 = max|DNL|, 3 = max|INL|
proc mchist::column {path col} {
    set v {}
    foreach line [split [ix::slurp $path] \n] {
        if {![regexp {^\d+\t} $line]} continue
        lappend v [lindex [split $line \t] $col]
    }
    return $v
}

# data: dict corner-label -> runs.tsv path; writes png, work files in wdir
proc mchist::plot {data png wdir} {
    variable bin
    ix::need gnuplot
    file mkdir $wdir
    set plots {}
    foreach {col title} {2 {worst |DNL| per run} 3 {worst |INL| per run}} {
        set series {}; set i 0
        dict for {label path} $data {
            set h [dict create]
            foreach x [mchist::column $path $col] {
                set b [expr {int($x / $bin)}]
                dict incr h $b
            }
            set lines {}
            foreach b [lsort -integer [dict keys $h]] {
                lappend lines "[format %.4f [expr {($b + 0.5) * $bin + ($i - 1) * $bin / 4.0}]] [dict get $h $b]"
            }
            set f [file join $wdir hist_${col}_$i.dat]
            ix::spit $f "[join $lines \n]\n"
            lappend series "'$f' using 1:2 with boxes title '$label'"
            incr i
        }
        lappend plots $title [join $series ", "]
    }
    set gp "set terminal pngcairo noenhanced size 960,400 font 'Sans,10'\nset offsets 0, 0, graph 0.2, 0\nset output '$png'\n"
    append gp "set multiplot layout 1,2\nset style fill solid 0.6 border -1\nset boxwidth [expr {$bin / 4.0}] absolute\n"
    append gp "set xlabel 'LSB'\nset ylabel 'runs'\nset yrange \[0:*\]\nset key top right\n"
    foreach {title series} $plots { append gp "set title '$title'\nplot $series\n" }
    append gp "unset multiplot\n"
    set gpf [file join $wdir hist.gp]
    ix::spit $gpf $gp
    file mkdir [file dirname $png]
    exec gnuplot $gpf 2>@1
    if {![file exists $png]} { ix::die "gnuplot wrote no $png" }
}
