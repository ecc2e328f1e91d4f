# flow/jobs.tcl -- run ngspice decks in parallel (one process per deck).
# jobs: list of {name dir}; each dir holds deck.spice. Returns dict
# name -> {rc seconds}. The log goes to <dir>/ngspice.log (stdout, then
# stderr), the exit code to
# <dir>/ngspice.rc. Jobs run in the background and are polled through
# their rc file (no pipes: a pipe's EOF can be held back by a later child).
source [file join [file dirname [info script]] common.tcl]
# timeout: the longest one ngspice process may run (s; $IX_NGSPICE_TIMEOUT
# overrides). A run that stalls (a transient stuck at one time point, seen
# with the trapezoidal rule on an extracted view, flow/char/deck.tcl) is
# killed and reported as a failed run ("timed out"), not left to hold the
# whole flow until CI's own limit. The longest CI run takes ~15 min on a
# loaded 2-core machine, a sign-off corner ~10 min.
namespace eval mcjobs {
    variable poll_ms 500
    variable timeout [expr {[info exists ::env(IX_NGSPICE_TIMEOUT)] ? $::env(IX_NGSPICE_TIMEOUT) : 2700}]
}

proc mcjobs::start {name dir} {
    file delete [file join $dir ngspice.rc]
    # ngspice built with OpenMP runs 2 threads by default and ignores
    # OMP_NUM_THREADS; with several decks in parallel the spinning threads
    # oversubscribe the cores (measured: 2 decks on 2 cores 415 s each with
    # 2 threads, 41 s each with 1). Parallelism is across decks.
    ix::spit [file join $dir .spiceinit] "set num_threads=1\n"
    # stdout and stderr to separate files, joined afterwards (stdout first):
    # ngspice's stdout is block-buffered into a file while its notes on
    # stderr ("Starting dynamic gmin stepping") are not, so one shared file
    # can split a printed result line in two
    # (timeout exits 124 when it had to stop ngspice: the log says so)
    set sh "cd [list $dir] && OMP_NUM_THREADS=1 timeout -k 10 $mcjobs::timeout ngspice -b deck.spice > ngspice.out 2> ngspice.err; rc=\$?; echo \$rc > ngspice.rc.tmp; \[ \$rc = 124 \] && echo 'ngspice timed out after $mcjobs::timeout s (flow/jobs.tcl)' >> ngspice.err; cat ngspice.out ngspice.err > ngspice.log; mv ngspice.rc.tmp ngspice.rc"
    exec sh -c $sh < /dev/null > /dev/null 2> /dev/null &
    return [clock milliseconds]
}

proc mcjobs::run {jobs njobs} {
    variable poll_ms
    set queue $jobs; set active [dict create]; set res [dict create]
    while {[llength $queue] || [dict size $active]} {
        while {[llength $queue] && [dict size $active] < $njobs} {
            lassign [lindex $queue 0] name dir
            set queue [lrange $queue 1 end]
            dict set active $name [list $dir [mcjobs::start $name $dir]]
        }
        after $poll_ms
        dict for {name v} $active {
            lassign $v dir t0
            set rcf [file join $dir ngspice.rc]
            if {![file exists $rcf]} continue
            set rc [string trim [ix::slurp $rcf]]
            if {![string is integer -strict $rc]} { set rc 255 }
            set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
            dict set res $name [list $rc $dt]
            dict unset active $name
            puts [format "  %-22s %s (%.0f s)" $name [expr {$rc ? "ngspice exit $rc" : "finished"}] $dt]
            flush stdout
        }
    }
    return $res
}
