# flow/views/plot.tcl -- datasheet plots with gnuplot (sourced by flow/views/datasheet.tcl).
# Each proc takes measured data (never invents any), writes a .dat and a
# .gp into the work dir and runs gnuplot to a PNG. Returns "" on success or
# the reason it could not plot; the caller prints that reason as "missing".
# series: list of {label datalist} pairs (one curve each).
source [file join [file dirname [info script]] .. common.tcl]
source [file join [file dirname [info script]] .. char metrics.tcl]

namespace eval plot {
    variable work [ix::bld datasheet]
    variable term {set terminal pngcairo size 640,380 font "sans,9" noenhanced}
}

proc plot::run {name png script} {
    variable work; variable term
    file mkdir $work
    set gp [file join $work $name.gp]
    ix::spit $gp "$term\nset output '[file normalize $png]'\nset grid\n$script\nunset output\n"
    file delete -force $png
    if {[catch {exec gnuplot $gp 2>@1} msg]} { return "gnuplot failed: [lindex [split $msg \n] 0]" }
    if {![file exists $png]} { return "gnuplot wrote no $png" }
    return ""
}

# one data file per curve: rows "x y"
proc plot::dat {name idx xs ys} {
    variable work
    set path [file normalize [file join $work ${name}_$idx.dat]]
    set t ""
    foreach x $xs y $ys { append t "$x $y\n" }
    ix::spit $path $t
    return $path
}

proc plot::codes {} { set c {}; for {set k 0} {$k < 32} {incr k} { lappend c $k }; return $c }

# transfer: series of {label ip_list in_list} (A) -> uA vs code
proc plot::transfer {png series} {
    set p {}; set i 0
    foreach s $series {
        lassign $s label ip in
        set yp {}; set yn {}
        foreach a $ip b $in { lappend yp [expr {$a * 1e6}]; lappend yn [expr {$b * 1e6}] }
        lappend p "'[plot::dat transfer [incr i] [plot::codes] $yp]' w lp pt 7 ps 0.5 t '$label I(OUTP)'"
        lappend p "'[plot::dat transfer [incr i] [plot::codes] $yn]' w lp pt 6 ps 0.5 t '$label I(OUTN)'"
    }
    plot::run transfer $png "set xlabel 'code'\nset ylabel 'output current (uA)'\nset key top center\nset xrange \[0:31\]\nplot [join $p {, }]"
}

# dnl/inl: series of {label dnl_list(31) inl_list(32)}
proc plot::dnl_inl {png series} {
    set p {}; set i 0
    foreach s $series {
        lassign $s label dnl inl
        set c1 [lrange [plot::codes] 1 end]
        lappend p "'[plot::dat dnlinl [incr i] $c1 $dnl]' w lp pt 7 ps 0.5 t '$label DNL'"
        lappend p "'[plot::dat dnlinl [incr i] [plot::codes] $inl]' w lp pt 6 ps 0.5 t '$label INL'"
    }
    plot::run dnl_inl $png "set xlabel 'code'\nset ylabel 'LSB (endpoint fit)'\nset xrange \[0:31\]\nset key top right\nplot [join $p {, }]"
}

# settling: series of {label t_list vp_list vn_list}; window t0..t0+T (s);
# targets {vp vn} final DC values and band (V) drawn as +-band lines
proc plot::settling {png series t0 T targets band title} {
    set p {}; set i 0
    foreach s $series {
        lassign $s label t vp vn
        set xs {}; set a {}; set b {}
        foreach tt $t x $vp y $vn {
            if {$tt < $t0 - 2e-9 || $tt > $t0 + $T} continue
            lappend xs [expr {($tt - $t0) * 1e9}]; lappend a $x; lappend b $y
        }
        if {![llength $xs]} { return "no samples in the window" }
        lappend p "'[plot::dat settling [incr i] $xs $a]' w l lw 1.5 t '$label v(OUTP)'"
        lappend p "'[plot::dat settling [incr i] $xs $b]' w l lw 1.5 t '$label v(OUTN)'"
    }
    foreach v $targets {
        foreach d [list $band -$band] { lappend p "[expr {$v + $d}] w l dt 2 lc rgb 'gray40' notitle" }
    }
    plot::run settling $png "set title '$title'\nset xlabel 'time after the code change (ns)'\nset ylabel 'V'\nset key right center\nplot [join $p {, }]"
}

# spectrum: series of {label power_list}; dB relative to bin M
proc plot::spectrum {png series M} {
    set p {}; set i 0
    foreach s $series {
        lassign $s label P
        set ref [lindex $P $M]
        set xs {}; set ys {}
        for {set k 1} {$k < [llength $P]} {incr k} {
            lappend xs $k; lappend ys [expr {10 * log10(max([lindex $P $k], 1e-30) / $ref)}]
        }
        set dx [expr {0.2 * ($i - 0.5 * ([llength $series] - 1))}]
        lappend p "'[plot::dat spectrum [incr i] $xs $ys]' u (\$1+$dx):(-80):(0):(\$2+80) w vectors nohead lw 2 t '$label'"
    }
    plot::run spectrum $png "set xlabel 'FFT bin (bin 3 = 2.34 MHz signal, fs = 50 MS/s, 64 points)'\nset ylabel 'dBc'\nset yrange \[-80:5\]\nset xrange \[0:33\]\nset key bottom right opaque box\nplot [join $p {, }]"
}

# glitch impulse versus carry-bit skew: series of {label xs ys}; the limit
# drawn as +-limit lines
proc plot::glitch_skew {png series limit} {
    set p {}; set i 0
    foreach s $series {
        lassign $s label xs ys
        lappend p "'[plot::dat glitch [incr i] $xs $ys]' w lp pt 7 ps 0.6 lw 1.5 t '$label'"
    }
    foreach v [list $limit -$limit] { lappend p "$v w l dt 2 lc rgb 'red' notitle" }
    plot::run glitch_skew $png "set xlabel 'carry bit arrival vs the other bits (ps; + = late)'\nset ylabel 'differential glitch impulse (pV.s)'\nset key bottom left opaque box\nplot [join $p {, }]"
}
