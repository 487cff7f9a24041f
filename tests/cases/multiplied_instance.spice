.subckt pair vdd a b
xunit1 vdd a fs_unit
xunit2 vdd b fs_unit m=2
xbuffer a b vdd sky130_fd_sc_hd__buf_2 m=1
.ends pair
