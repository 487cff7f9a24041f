* fs_fusesel, extracted by Magic
.subckt fs_fusesel f0 s0 vss
.ends fs_fusesel
.subckt fs_fusesel f0 s0 vss
.ends fs_fusesel
