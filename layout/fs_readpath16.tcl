# FUSE COUNT
set fuse_count 16
source [file join [file dirname [info script]] fs_readpath.tcl]
