cosim: sequencer RTL in d_cosim behind its drivers, one read of a bench q pattern

.include sequencer.inc

.param tclk=40n
.param tstart=1.5u
.param tedge=1n
* en rises at the third clock edge after re rises, so fuse i is captured at edge 24 + 2i.
.param tread={tstart + 6*tclk}

* SUPPLY
vsupply supply 0 pwl 0 0 1u {vdd}
rsupply supply vdd 1

* CLOCK AND CONTROL
vclk clk_source 0 pulse 0 {vdd} {tstart} {tedge} {tedge} {tclk/2 - tedge} {tclk}
rclk clk_source clk 50
* re is low at exactly four rising edges after the clock starts.
vre re_source 0 pwl 0 0 {tstart + 3.5*tclk} 0 {tstart + 3.5*tclk + tedge} {vdd}
rre re_source re 1k
vmode1 mode1_source 0 0
rmode1 mode1_source mode1 1k
vmode0 mode0_source 0 0
rmode0 mode0_source mode0 1k

* LATCH OUTPUT
* q for fuse i changes half a cycle after strobe i-1 falls, while strobe is low. 0x96, fuse 0 first.
vq q_source 0 pwl 0 0
+ {tread + 18.5*tclk} 0 {tread + 18.5*tclk + tedge} {vdd}
+ {tread + 22.5*tclk} {vdd} {tread + 22.5*tclk + tedge} 0
+ {tread + 24.5*tclk} 0 {tread + 24.5*tclk + tedge} {vdd}
+ {tread + 26.5*tclk} {vdd} {tread + 26.5*tclk + tedge} 0
+ {tread + 30.5*tclk} 0 {tread + 30.5*tclk + tedge} {vdd}
rq q_source q 1k

xcontrol vdd 0 clk re mode1 mode0 q s0 s1 s2 s3 s4 s5 s6 s7 strobe sn smb smi en
+ shadow0 shadow1 shadow2 shadow3 shadow4 shadow5 shadow6 shadow7 done fs_control

* ESTIMATED LOADS
* gate load of the read path on each driver, with its estimated wire load
cs0 s0 0 50f
cs1 s1 0 50f
cs2 s2 0 50f
cs3 s3 0 50f
cs4 s4 0 50f
cs5 s5 0 50f
cs6 s6 0 50f
cs7 s7 0 50f
cstrobe strobe 0 0.2p
csn sn 0 20f
csmb smb 0 20f
csmi smi 0 20f
cen en 0 20f

.control
save v(vdd) v(re) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7) v(strobe) v(en)
+ v(shadow0) v(shadow1) v(shadow2) v(shadow3) v(shadow4) v(shadow5) v(shadow6) v(shadow7) v(done)
tran 0.2n 3.3u

* LEVELS AT THE END
let last = length(time) - 1
let half = v(vdd)[last]/2
let word = 0
foreach bit 7 6 5 4 3 2 1 0
  let word = 2*word + (v(shadow$bit)[last] gt half)
end

* WORD ERRORS
* against 0x96, or 8 when done stays low
let differ = 0
let rest = word
let want = 150
foreach bit 0 1 2 3 4 5 6 7
  let differ = differ + ((rest - 2*floor(rest/2)) ne (want - 2*floor(want/2)))
  let rest = floor(rest/2)
  let want = floor(want/2)
end
let word_errors = differ + (v(done)[last] lt half)*(8 - differ)

* TIMING
* Each edge is the first sample past mid-supply, read from the waveform. A missing edge gives a
* time past 1 s instead of a failed measure.
let never = 1
let t_re = vecmin(time + never*(v(re) lt half))
let t_en = vecmin(time + never*(v(en) lt half))
let t_done = vecmin(time + never*(v(done) lt half))
let t_done_us = (t_done - t_re)*1e6
* shortest over fuses 1 to 7, since s0 rises at wake
let t_sel_strobe_ns = never*1e9
foreach bit 1 2 3 4 5 6 7
  let t_select = vecmin(time + never*(v(s$bit) lt half))
  let t_low = vecmin(time + never*((v(strobe) gt half) or (time lt t_select)))
  let t_strobe = vecmin(time + never*((v(strobe) lt half) or (time lt t_low)))
  let gap = (t_strobe - t_select)*1e9
  let t_sel_strobe_ns = t_sel_strobe_ns + (gap lt t_sel_strobe_ns)*(gap - t_sel_strobe_ns)
end

* WAKE
* s0 must stay high from en rising to the first strobe, at least 15 cycles later.
let t_strobe = vecmin(time + never*(v(strobe) lt half))
let wake = (time gt (t_en + 1e-9)) and (time lt t_strobe)
let s0_wake = (1 - vecmax(wake and (v(s0) lt half)))*((t_strobe - t_en) gt 600e-9)

print word word_errors t_sel_strobe_ns t_done_us s0_wake
.endc

.end
