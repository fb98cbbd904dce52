# Project tests

package require tcltest
namespace import ::tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -tmpdir [file join [pwd] build tests] -verbose pe {*}$argv
file mkdir [file join [pwd] build tests]

# Give ngspice the project's start-up file
file copy -force [file join [pwd] spice spiceinit] [file join [pwd] build tests .spiceinit]
set env(SPICE_USERINIT_DIR) [file join [pwd] build tests]
runAllTests
