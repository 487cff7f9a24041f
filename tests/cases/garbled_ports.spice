.subckt fs_latch vdd vss clk inn inp q qb
.ends fs_latch
