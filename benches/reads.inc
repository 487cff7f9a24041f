* fusesense whole read path: supply ramp, power-on reset and reads through the sequencer

* SUPPLY AND REFERENCE
vsupply supply 0 pwl 0 0 {tramp} {vdd}
rsupply supply vdd 0.5
cdecouple vdd 0 100p
iref iref 0 pwl 0 0 {tramp} 20u
rrefsource iref 0 20meg

* CLOCK
vclk clk_source 0 pulse 0 {vdd} {tstart} {tedge} {tedge} {tclk/2 - tedge} {tclk}
rclk clk_source clk 50

* READ ENABLE
* re is low at exactly four rising edges before each release, the datasheet's minimum. A read
* takes read_cycles from release to release (41 with the default wake).
vre re_source 0 pwl 0 0
+ {tstart + 3.5*tclk} 0 {tstart + 3.5*tclk + tedge} {vdd}
+ {tstart + (read_cycles - 0.5)*tclk} {vdd} {tstart + (read_cycles - 0.5)*tclk + tedge} 0
+ {tstart + (read_cycles + 3.5)*tclk} 0 {tstart + (read_cycles + 3.5)*tclk + tedge} {vdd}
+ {tstart + (2*read_cycles - 0.5)*tclk} {vdd} {tstart + (2*read_cycles - 0.5)*tclk + tedge} 0
+ {tstart + (2*read_cycles + 3.5)*tclk} 0 {tstart + (2*read_cycles + 3.5)*tclk + tedge} {vdd}
rre re_source re 1k

* MODE PINS
* Each read's mode is set while re is low, a cycle after re falls.
vmode1 mode1_source 0 pwl 0 0 {tramp} {mode1_read0*vdd}
+ {tstart + (read_cycles + 0.5)*tclk} {mode1_read0*vdd} {tstart + (read_cycles + 0.5)*tclk + tedge} {mode1_read1*vdd}
+ {tstart + (2*read_cycles + 0.5)*tclk} {mode1_read1*vdd} {tstart + (2*read_cycles + 0.5)*tclk + tedge} {mode1_read2*vdd}
rmode1 mode1_source mode1 1k
vmode0 mode0_source 0 pwl 0 0 {tramp} {mode0_read0*vdd}
+ {tstart + (read_cycles + 0.5)*tclk} {mode0_read0*vdd} {tstart + (read_cycles + 0.5)*tclk + tedge} {mode0_read1*vdd}
+ {tstart + (2*read_cycles + 0.5)*tclk} {mode0_read1*vdd} {tstart + (2*read_cycles + 0.5)*tclk + tedge} {mode0_read2*vdd}
rmode0 mode0_source mode0 1k
