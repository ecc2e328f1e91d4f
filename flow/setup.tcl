#!/usr/bin/env tclsh
# flow/setup.tcl -- check prerequisites, install the Debian packages the
# project needs (gnuplot for the datasheet plots; g++, make and verilator for
# the co-simulation's Verilator build), fail with one line.
source [file join [file dirname [info script]] common.tcl]
ix::posargs "tclsh flow/setup.tcl" 0 0
ix::pdk
foreach t {ngspice magic netgen klayout iverilog xschem} {
    if {[auto_execok $t] eq ""} { ix::die "required tool '$t' not on PATH (see README, Prerequisites)" }
}
# Debian packages: command -> package
set need {}
# (the co-simulation's Verilator build: flow/cosim/cosim_env.tcl)
foreach {cmd pkg} {gnuplot gnuplot-nox c++ g++ g++ g++ make make verilator verilator} {
    if {[auto_execok $cmd] eq ""} { lappend need $pkg }
}
set need [lsort -unique $need]
if {[llength $need]} {
    puts "setup: installing Debian packages: $need"
    if {[catch {exec apt-get update -qq 2>@1} e]} { puts "setup: apt-get update: $e" }
    if {[catch {exec env DEBIAN_FRONTEND=noninteractive apt-get install -y -qq {*}$need 2>@1} e]} {
        ix::die "apt-get install $need failed: [lindex [split $e \n] end]"
    }
}
# what ngspice's vlnggen needs (compiler, make, Verilator 5, the vlnggen
# script with its shim and headers): one FAIL line when anything is missing
source [file join [file dirname [info script]] cosim cosim_env.tcl]
set cenv [cosimenv::check]
# klayout-pex (second extractor, M10) needs Python >= 3.12: a venv in
# build/ with the pinned version and what it depends on (pip resolves them)
source [file join [file dirname [info script]] kpex kpex_env.tcl]
if {[kpexenv::version] ne $kpexenv::pin} {
    set py [kpexenv::python]
    if {$py eq ""} { ix::die "klayout-pex needs Python >= 3.12: none found (/root/.pyenv/versions/3.12.1/bin/python, python3.12+ on PATH)" }
    set log [file join $ix::root build kpex-venv-install.log]
    file mkdir [file dirname $log]
    file delete -force $kpexenv::venv
    puts "setup: installing klayout-pex==$kpexenv::pin into $kpexenv::venv ($py)"
    if {[catch {exec $py -m venv $kpexenv::venv >& $log} e] ||
        [catch {exec [file join $kpexenv::venv bin pip] install -q --disable-pip-version-check klayout-pex==$kpexenv::pin >>& $log} e]} {
        ix::die "could not install klayout-pex==$kpexenv::pin into $kpexenv::venv (see $log)"
    }
    if {[kpexenv::version] ne $kpexenv::pin} { ix::die "klayout-pex $kpexenv::pin not importable after install (see $log)" }
}
puts "PASS setup: PDK_ROOT=$::env(PDK_ROOT), tools present, klayout-pex [kpexenv::version], Verilator [dict get $cenv verilator] with vlnggen"
