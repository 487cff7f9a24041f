* fs_core, extracted by Magic
subckt fs_core vdd vss bl
