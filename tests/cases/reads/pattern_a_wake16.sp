.param tclk=4e-08 tstart=1.5e-06 tramp=1e-06 tedge=1e-09 fuse0=150 fuse1=4000 fuse2=1500 fuse3=700 fuse4=1500 fuse5=150 fuse6=700 fuse7=4000 mode1_read0=0 mode0_read0=0 mode1_read1=0 mode0_read1=1 mode1_read2=1 mode0_read2=0
vre re_source 0 pwl 0 0
+ {tstart + 3.5*tclk} 0 {tstart + 3.5*tclk + tedge} {vdd}
+ {tstart + 40.5*tclk} {vdd} {tstart + 40.5*tclk + tedge} 0
+ {tstart + 44.5*tclk} 0 {tstart + 44.5*tclk + tedge} {vdd}
+ {tstart + 81.5*tclk} {vdd} {tstart + 81.5*tclk + tedge} 0
+ {tstart + 85.5*tclk} 0 {tstart + 85.5*tclk + tedge} {vdd}
vmode1 mode1_source 0 pwl 0 0 {tramp} {mode1_read0*vdd}
+ {tstart + 41.5*tclk} {mode1_read0*vdd} {tstart + 41.5*tclk + tedge} {mode1_read1*vdd}
+ {tstart + 82.5*tclk} {mode1_read1*vdd} {tstart + 82.5*tclk + tedge} {mode1_read2*vdd}
vmode0 mode0_source 0 pwl 0 0 {tramp} {mode0_read0*vdd}
+ {tstart + 41.5*tclk} {mode0_read0*vdd} {tstart + 41.5*tclk + tedge} {mode0_read1*vdd}
+ {tstart + 82.5*tclk} {mode0_read1*vdd} {tstart + 82.5*tclk + tedge} {mode0_read2*vdd}
.tran 0.1n 6.38e-06
.meas tran level0 find v(vdd) at=3.08e-06
.meas tran done0 find v(done) at=3.08e-06
.meas tran shadow0_0 find v(shadow0) at=3.08e-06
.meas tran q0_0 when v(q)={vdd/2} cross=1 td=2.38e-06
.meas tran shadow0_1 find v(shadow1) at=3.08e-06
.meas tran select0_1 when v(s1)={vdd/2} rise=1
.meas tran q0_1 when v(q)={vdd/2} cross=1 td=2.46e-06
.meas tran shadow0_2 find v(shadow2) at=3.08e-06
.meas tran select0_2 when v(s2)={vdd/2} rise=1
.meas tran q0_2 when v(q)={vdd/2} cross=1 td=2.54e-06
.meas tran shadow0_3 find v(shadow3) at=3.08e-06
.meas tran select0_3 when v(s3)={vdd/2} rise=1
.meas tran q0_3 when v(q)={vdd/2} cross=1 td=2.62e-06
.meas tran shadow0_4 find v(shadow4) at=3.08e-06
.meas tran select0_4 when v(s4)={vdd/2} rise=1
.meas tran q0_4 when v(q)={vdd/2} cross=1 td=2.7e-06
.meas tran shadow0_5 find v(shadow5) at=3.08e-06
.meas tran select0_5 when v(s5)={vdd/2} rise=1
.meas tran q0_5 when v(q)={vdd/2} cross=1 td=2.78e-06
.meas tran shadow0_6 find v(shadow6) at=3.08e-06
.meas tran select0_6 when v(s6)={vdd/2} rise=1
.meas tran q0_6 when v(q)={vdd/2} cross=1 td=2.86e-06
.meas tran shadow0_7 find v(shadow7) at=3.08e-06
.meas tran select0_7 when v(s7)={vdd/2} rise=1
.meas tran q0_7 when v(q)={vdd/2} cross=1 td=2.94e-06
.meas tran level1 find v(vdd) at=4.72e-06
.meas tran done1 find v(done) at=4.72e-06
.meas tran shadow1_0 find v(shadow0) at=4.72e-06
.meas tran q1_0 when v(q)={vdd/2} cross=1 td=4.02e-06
.meas tran shadow1_1 find v(shadow1) at=4.72e-06
.meas tran select1_1 when v(s1)={vdd/2} rise=2
.meas tran q1_1 when v(q)={vdd/2} cross=1 td=4.1e-06
.meas tran shadow1_2 find v(shadow2) at=4.72e-06
.meas tran select1_2 when v(s2)={vdd/2} rise=2
.meas tran q1_2 when v(q)={vdd/2} cross=1 td=4.18e-06
.meas tran shadow1_3 find v(shadow3) at=4.72e-06
.meas tran select1_3 when v(s3)={vdd/2} rise=2
.meas tran q1_3 when v(q)={vdd/2} cross=1 td=4.26e-06
.meas tran shadow1_4 find v(shadow4) at=4.72e-06
.meas tran select1_4 when v(s4)={vdd/2} rise=2
.meas tran q1_4 when v(q)={vdd/2} cross=1 td=4.34e-06
.meas tran shadow1_5 find v(shadow5) at=4.72e-06
.meas tran select1_5 when v(s5)={vdd/2} rise=2
.meas tran q1_5 when v(q)={vdd/2} cross=1 td=4.42e-06
.meas tran shadow1_6 find v(shadow6) at=4.72e-06
.meas tran select1_6 when v(s6)={vdd/2} rise=2
.meas tran q1_6 when v(q)={vdd/2} cross=1 td=4.5e-06
.meas tran shadow1_7 find v(shadow7) at=4.72e-06
.meas tran select1_7 when v(s7)={vdd/2} rise=2
.meas tran q1_7 when v(q)={vdd/2} cross=1 td=4.58e-06
.meas tran level2 find v(vdd) at=6.36e-06
.meas tran done2 find v(done) at=6.36e-06
.meas tran shadow2_0 find v(shadow0) at=6.36e-06
.meas tran q2_0 when v(q)={vdd/2} cross=1 td=5.66e-06
.meas tran shadow2_1 find v(shadow1) at=6.36e-06
.meas tran select2_1 when v(s1)={vdd/2} rise=3
.meas tran q2_1 when v(q)={vdd/2} cross=1 td=5.74e-06
.meas tran shadow2_2 find v(shadow2) at=6.36e-06
.meas tran select2_2 when v(s2)={vdd/2} rise=3
.meas tran q2_2 when v(q)={vdd/2} cross=1 td=5.82e-06
.meas tran shadow2_3 find v(shadow3) at=6.36e-06
.meas tran select2_3 when v(s3)={vdd/2} rise=3
.meas tran q2_3 when v(q)={vdd/2} cross=1 td=5.9e-06
.meas tran shadow2_4 find v(shadow4) at=6.36e-06
.meas tran select2_4 when v(s4)={vdd/2} rise=3
.meas tran q2_4 when v(q)={vdd/2} cross=1 td=5.98e-06
.meas tran shadow2_5 find v(shadow5) at=6.36e-06
.meas tran select2_5 when v(s5)={vdd/2} rise=3
.meas tran q2_5 when v(q)={vdd/2} cross=1 td=6.06e-06
.meas tran shadow2_6 find v(shadow6) at=6.36e-06
.meas tran select2_6 when v(s6)={vdd/2} rise=3
.meas tran q2_6 when v(q)={vdd/2} cross=1 td=6.14e-06
.meas tran shadow2_7 find v(shadow7) at=6.36e-06
.meas tran select2_7 when v(s7)={vdd/2} rise=3
.meas tran q2_7 when v(q)={vdd/2} cross=1 td=6.22e-06
.meas tran idd_read avg i(vsupply) from=1.78e-06 to=2.98e-06
