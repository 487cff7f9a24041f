# SWITCH COUNT
set switch_count 16
source [file join [file dirname [info script]] fs_fusesel.tcl]
