# flow/mc_jobs.tcl -- run ngspice decks in parallel (one process per deck).
# jobs: list of {name dir}; each dir holds deck.spice. Returns dict
# name -> {rc seconds}. The log goes to <dir>/ngspice.log.
namespace eval mcjobs { variable queue {}; variable running 0; variable done 0; variable res {} }

proc mcjobs::start_next {} {
    variable queue; variable running
    if {![llength $queue]} return
    lassign [lindex $queue 0] name dir
    set queue [lrange $queue 1 end]
    set cmd [list sh -c "cd [list $dir] && OMP_NUM_THREADS=1 exec ngspice -b deck.spice > ngspice.log 2>&1"]
    set ch [open "|$cmd" r]
    fconfigure $ch -blocking 0
    fileevent $ch readable [list mcjobs::finish $ch $name [clock milliseconds]]
    incr running
}

proc mcjobs::finish {ch name t0} {
    variable running; variable done; variable res
    if {![eof $ch]} { read $ch; return }
    fconfigure $ch -blocking 1
    set rc [catch {close $ch}]
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    dict set res $name [list $rc $dt]
    puts [format "  %-22s %s (%.0f s)" $name [expr {$rc ? "ngspice error" : "finished"}] $dt]
    incr running -1; incr done
    mcjobs::start_next
}

proc mcjobs::run {jobs njobs} {
    variable queue $jobs; variable running 0; variable done 0; variable res {}
    for {set i 0} {$i < $njobs} {incr i} { mcjobs::start_next }
    while {$done < [llength $jobs]} { vwait mcjobs::done }
    return $res
}
