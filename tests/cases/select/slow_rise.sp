select bench circuit on ideal switches, with 4 pF more on the bitline while it is under 0.15 V

vsupply vdd 0 1.8
ifuse vdd bl 200u
rfusesource vdd bl 10meg

vprevious previous_drive 0 pwl(0 1.8 5n 1.8 5.3n 0)
rs0 previous_drive s0 1k
cs0 s0 0 30f
vselect select_drive 0 pwl(0 0 5n 0 5.3n 1.8)
rs1 select_drive s1 1k
cs1 s1 0 30f

.model select_switch sw vt=0.9 vh=0 ron=50 roff=1e12
sprevious f0 0 s0 0 select_switch
sselect f1 0 s1 0 select_switch
rprevious bl f0 4k
rfuse bl f1 1k
cbl bl 0 1p

* closed while v(bl) < 0.15 V, so only the rise from a 150 ohm fuse crosses it
.model low_bitline sw vt=-0.15 vh=0 ron=1 roff=1e12
sextra bl extra 0 bl low_bitline
cextra extra 0 4p
rextra extra 0 1e12
