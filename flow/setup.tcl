#!/usr/bin/env tclsh
# flow/setup.tcl -- check prerequisites, install the Debian packages the
# project needs (gnuplot for the datasheet plots), fail with one line.
source [file join [file dirname [info script]] common.tcl]
ix::posargs "tclsh flow/setup.tcl" 0 0
ix::pdk
foreach t {ngspice magic netgen klayout iverilog xschem} {
    if {[auto_execok $t] eq ""} { ix::die "required tool '$t' not on PATH (see README, Prerequisites)" }
}
# Debian packages: command -> package
set need {}
foreach {cmd pkg} {gnuplot gnuplot-nox} {
    if {[auto_execok $cmd] eq ""} { lappend need $pkg }
}
if {[llength $need]} {
    puts "setup: installing Debian packages: $need"
    if {[catch {exec apt-get update -qq 2>@1} e]} { puts "setup: apt-get update: $e" }
    if {[catch {exec env DEBIAN_FRONTEND=noninteractive apt-get install -y -qq {*}$need 2>@1} e]} {
        ix::die "apt-get install $need failed: [lindex [split $e \n] end]"
    }
}
puts "PASS setup: PDK_ROOT=$::env(PDK_ROOT), tools present"
