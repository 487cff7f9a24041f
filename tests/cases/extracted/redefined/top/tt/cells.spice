* The cells of bench top
* fs_core, extracted by Magic
.subckt fs_core vdd vss bl
.ends fs_core
* fs_mirror, extracted by Magic
.subckt fs_mirror vdd vss iref
.ends fs_mirror
* fs_fusesel, extracted by Magic
.subckt fs_fusesel f0 s0 vss
.ends fs_fusesel
