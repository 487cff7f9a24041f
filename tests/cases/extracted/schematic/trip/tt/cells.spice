* fs_core, extracted by Magic
.SUBCKT fs_core vdd vss bl
.ends fs_core
* fs_mirror
.subckt fs_mirror vdd vss iref
.ends fs_mirror
