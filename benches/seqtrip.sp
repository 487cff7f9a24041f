fusesense seqtrip: trip of a fuse read right after a large bitline step, against the static trip

.include ../cells/fs_readpath.spice
.include readpath_bench.inc
.include readpath8.inc
.include seqtrip.inc
.end
