.subckt fs_control vdd vss clk re mode1 mode0 q s0 s1 s2 s3 s4 s5 s6 s7 strobe sn smb smi en
+ shadow0 shadow1 shadow2 shadow3 shadow4 shadow5 shadow6 shadow7 done

* RECEIVERS
* Each adc_bridge has one threshold at mid-supply. Between in_low and in_high it reports unknown,
* and Icarus counts 0 to x and x to 1 as two rising clock edges.
xqrx q vss vss vdd vdd q_in sky130_fd_sc_hd__buf_1  ; smallest load on the latch output
ain [clk re mode1 mode0 q_in] [d_clk d_re d_mode1 d_mode0 d_q] receiver
.model receiver adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

* SEQUENCER RTL
* Vector order follows the module ports, most significant bit first. split is 0 in this build and
* stays on its digital node.
aseq [d_clk d_re d_mode1 d_mode0 d_q]
+ [d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0 d_strobe d_sn d_smb d_smi d_en
+ d_shadow7 d_shadow6 d_shadow5 d_shadow4 d_shadow3 d_shadow2 d_shadow1 d_shadow0 d_done d_split] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/fs_seq.vvp"] delay=300p  ; flop clock to output

* DRIVERS
aout [d_s0 d_s1 d_s2 d_s3 d_s4 d_s5 d_s6 d_s7 d_strobe d_sn d_smb d_smi d_en]
+ [a_s0 a_s1 a_s2 a_s3 a_s4 a_s5 a_s6 a_s7 a_strobe a_sn a_smb a_smi a_en] driver
.model driver dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
xs0 a_s0 vss vss vdd vdd s0 sky130_fd_sc_hd__buf_2  ; select gate and wire, about 80 fF
xs1 a_s1 vss vss vdd vdd s1 sky130_fd_sc_hd__buf_2
xs2 a_s2 vss vss vdd vdd s2 sky130_fd_sc_hd__buf_2
xs3 a_s3 vss vss vdd vdd s3 sky130_fd_sc_hd__buf_2
xs4 a_s4 vss vss vdd vdd s4 sky130_fd_sc_hd__buf_2
xs5 a_s5 vss vss vdd vdd s5 sky130_fd_sc_hd__buf_2
xs6 a_s6 vss vss vdd vdd s6 sky130_fd_sc_hd__buf_2
xs7 a_s7 vss vss vdd vdd s7 sky130_fd_sc_hd__buf_2
xstrobe a_strobe vss vss vdd vdd strobe sky130_fd_sc_hd__buf_4  ; latch clock, about 0.2 pF
xsn a_sn vss vss vdd vdd sn sky130_fd_sc_hd__buf_2  ; tap pass gate, about 20 fF
xsmb a_smb vss vss vdd vdd smb sky130_fd_sc_hd__buf_2
xsmi a_smi vss vss vdd vdd smi sky130_fd_sc_hd__buf_2
xen a_en vss vss vdd vdd en sky130_fd_sc_hd__buf_2  ; dummy switch and cascode pull-ups

* OBSERVATION
aobs [d_shadow0 d_shadow1 d_shadow2 d_shadow3 d_shadow4 d_shadow5 d_shadow6 d_shadow7 d_done]
+ [shadow0 shadow1 shadow2 shadow3 shadow4 shadow5 shadow6 shadow7 done] driver
.ends fs_control
