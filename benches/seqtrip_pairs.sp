fusesense seqtrip, sixteen-fuse build: trip of a fuse read right after a large bitline step, against the static trip

.include ../cells/fs_readpath16.spice
.include readpath_bench.inc
.include readpath16.inc
.include seqtrip.inc
.end
