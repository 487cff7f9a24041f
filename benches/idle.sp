fusesense idle: supply current of the read path after its read, en low

.include ../cells/fs_readpath.spice

* SUPPLY AND REFERENCE
* The read path takes its supply through vmeter_read and I_REF leaves through vmeter_ref, so the
* bench's own drivers and the receiver are not counted.
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 0.5
cdecouple vdd 0 100p
vmeter_read vdd vdd_read 0
isink iref_bench 0 pwl(0 0 0.2u 0 1.2u 20u)
rrefsource iref_bench 0 20meg
vmeter_ref iref iref_bench 0

* READ, THEN IDLE
* en rises at 1.5 us, fuse 0 is strobed at 2.5 us, and en and s0 fall at 3 us, as after done.
ven enable_drive 0 pwl(0 0 1.5u 0 1.5005u {vdd} 3u {vdd} 3.0005u 0)
ren enable_drive en 1k
vs0 s0_drive 0 pwl(0 0 1.5u 0 1.5005u {vdd} 3u {vdd} 3.0005u 0)
rs0 s0_drive s0 1k
rs1 s1 0 1k
rs2 s2 0 1k
rs3 s3 0 1k
rs4 s4 0 1k
rs5 s5 0 1k
rs6 s6 0 1k
rs7 s7 0 1k
vnormal normal_drive 0 pwl(0 0 1u {vdd})
rnormal normal_drive sn 1k
rmarginblown smb 0 1k
rmarginintact smi 0 1k

* STROBE THROUGH A KIT BUFFER
vstrobe strobe_source 0 pwl(0 0 2.5u 0 2.5005u {vdd} 2.54u {vdd} 2.5405u 0)
rstrobe strobe_source strobe_in 1k
xstrobe strobe_in 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_4
cstrobe strobe 0 30f $ estimated wire load

* READ PATH AND FUSES
xread vdd_read 0 iref bl f0 f1 f2 f3 f4 f5 f6 f7 s0 s1 s2 s3 s4 s5 s6 s7 en sn smb smi strobe q qb fs_readpath
.include integrator_wiring.inc
rfuse0 bl f0 1.5k
rfuse1 bl f1 4k
rfuse2 bl f2 150
rfuse3 bl f3 700
rfuse4 bl f4 1.5k
rfuse5 bl f5 150
rfuse6 bl f6 700
rfuse7 bl f7 4k

* RECEIVER LOAD ON Q
xreceiver q 0 0 vdd vdd q_logic sky130_fd_sc_hd__buf_2

.ic v(q)=0 v(qb)={vdd}

.control
save i(vmeter_read) i(vmeter_ref)
tran 1n 5u

* READING AND IDLE
* The idle window starts 1.5 us after en falls, past the pt and pco pull-ups and the bitline's decay.
meas tran i_read_on avg i(vmeter_read) from=2.3u to=2.5u
meas tran i_ref_on avg i(vmeter_ref) from=2.3u to=2.5u
meas tran i_read_idle avg i(vmeter_read) from=4.5u to=5u
meas tran i_ref_idle avg i(vmeter_ref) from=4.5u to=5u
let read_ua = (i_read_on - i_ref_on) * 1e6
let idle_ua = (i_read_idle - i_ref_idle) * 1e6
let iref_ua = i_ref_idle * 1e6
print read_ua idle_ua iref_ua
.endc
.end
