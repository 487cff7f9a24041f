* fusesense static trips of the whole read path, one strobe, for the tread bench. The deck
* includes the read path and its bench first.

.control
save v(q) v(supply)
* Vectors made before the first analysis live in the constant plot and outlive destroy.
let supply_level = 0
let half = 0
let mode = 0
let step = 0
let low = 0
let high = 0
let middle = 0
let trip = 0

op
let supply_level = v(supply)
let half = supply_level / 2
destroy all

.include static_trips.inc

* FIGURES
* A mode whose search stayed at an end of its bracket prints 0.
let trip = static_trip[0]
echo "static_normal_ohm = $&trip"
let trip = static_trip[1]
echo "static_mb_ohm = $&trip"
let trip = static_trip[2]
echo "static_mi_ohm = $&trip"
.endc
