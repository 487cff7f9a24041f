fusesense recovery, sixteen-fuse build: shortest select-to-strobe delay after a large bitline step

.include ../cells/fs_readpath16.spice
.include readpath16.inc
.include recovery.inc
.end
