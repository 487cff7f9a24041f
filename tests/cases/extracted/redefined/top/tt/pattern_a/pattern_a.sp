fusesense pattern_a
.include "../cells.spice"
.subckt fs_readpath vdd vss bl
xcore vdd vss bl fs_core
.ends fs_readpath
.subckt fs_core vdd vss bl
.ends fs_core
