select bench circuit on ideal switches, a bitline of 30 pF that has not settled by the end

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
cbl bl 0 30p
