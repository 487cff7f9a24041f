* fs_core: preamp, latch and reference ladder

.subckt fs_core vdd vss bl pb pc top t2k t1k bot sn smb smi strobe q qb
xladder top t2k t1k bot sn smb smi vref vss fs_ladder
xpreamp vdd vss bl vref pb pc out outr fs_preamp
xlatch vdd vss strobe out outr q qb fs_latch
.ends fs_core
