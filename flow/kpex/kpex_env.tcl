# flow/kpex/kpex_env.tcl -- where the klayout-pex venv lies and which version the
# project pins (the venv is made by flow/setup.tcl, under build/).
namespace eval kpexenv {
    # pinned: the comparison in docs/extraction_compare.md was made with it
    variable pin 0.6.12
    variable venv [file join $ix::root build kpex-venv]
}
proc kpexenv::exe {} {
    variable venv
    set e [file join $venv bin kpex]
    if {![file executable $e]} { ix::die "klayout-pex not installed in $venv (run make setup)" }
    return $e
}
proc kpexenv::version {} {
    variable venv
    if {[catch {exec [file join $venv bin python] -c "import importlib.metadata as m; print(m.version('klayout-pex'))"} v]} {
        return ?
    }
    return [string trim $v]
}
# a Python >= 3.12 interpreter: the machine's pyenv 3.12, else one on PATH
proc kpexenv::python {} {
    set cands [list /root/.pyenv/versions/3.12.1/bin/python]
    foreach n {python3.14 python3.13 python3.12 python3} {
        set p [auto_execok $n]
        if {$p ne ""} { lappend cands [lindex $p 0] }
    }
    foreach p $cands {
        if {![file executable $p]} continue
        if {[catch {exec $p -c "import sys, venv; print(sys.version_info >= (3, 12))"} ok]} continue
        if {[string trim $ok] eq "True"} { return $p }
    }
    return ""
}
