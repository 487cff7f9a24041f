* fs_mirror
.subckt fs_mirror vdd vss iref
.ends fs_mirror
