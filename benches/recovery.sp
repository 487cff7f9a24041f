fusesense recovery: shortest select-to-strobe delay after a large bitline step

.include ../cells/fs_readpath.spice
.include readpath8.inc
.include recovery.inc
.end
