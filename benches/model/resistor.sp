fusesense model: head and body of one ladder unit

* One unit of the ladder's size at the ladder current, alone
iunit 0 unit {i_ladder}
rsource unit 0 20meg
xunit unit 0 0 sky130_fd_pr__res_high_po w={w_unit} l={l_unit}

.control
op
let r_head = @r.xunit.rhead[resistance]
let r_body = @r.xunit.rbody[resistance]
let r_unit = v(unit) / {i_ladder}
print r_head r_body r_unit
.endc
.end
