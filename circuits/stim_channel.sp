* ----------------------------------------------------------------------------
* stim_channel.sp  analog channel, sequencer and logic buffers
* ----------------------------------------------------------------------------
.subckt stim_channel VDD VDDL VSS IREF OUT RET BUSY clk RST_N TRIG RANGE
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ T_PHASE7 T_PHASE6 T_PHASE5 T_PHASE4 T_PHASE3 T_PHASE2 T_PHASE1 T_PHASE0
+ T_GAP7 T_GAP6 T_GAP5 T_GAP4 T_GAP3 T_GAP2 T_GAP1 T_GAP0
+ T_DIS7 T_DIS6 T_DIS5 T_DIS4 T_DIS3 T_DIS2 T_DIS1 T_DIS0

* Input pins into the event domain
* clk is an event-driven node, so the 15 MHz clock adds no analog time points.
apins [RST_N TRIG RANGE CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1
+ CODE0 T_PHASE7 T_PHASE6 T_PHASE5 T_PHASE4 T_PHASE3 T_PHASE2 T_PHASE1 T_PHASE0 T_GAP7 T_GAP6
+ T_GAP5 T_GAP4 T_GAP3 T_GAP2 T_GAP1 T_GAP0 T_DIS7 T_DIS6 T_DIS5 T_DIS4 T_DIS3 T_DIS2 T_DIS1 T_DIS0]
+ [rst_n_d trig_d range_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d
+ code0_d t_phase7_d t_phase6_d t_phase5_d t_phase4_d t_phase3_d t_phase2_d t_phase1_d t_phase0_d t_gap7_d t_gap6_d
+ t_gap5_d t_gap4_d t_gap3_d t_gap2_d t_gap1_d t_gap0_d t_dis7_d t_dis6_d t_dis5_d t_dis4_d t_dis3_d t_dis2_d t_dis1_d t_dis0_d] pin_in
.model pin_in adc_bridge(in_low={0.3*vdd_logic} in_high={0.7*vdd_logic})

* Sequencer
* Port order: ctl_in[13:0] then time_in[23:0], most significant bit first. The 20 ns
* output delay keeps the control edges clear of the clock event, because the Icarus
* bridge cannot step back in time when ngspice rejects a time step.
.model sequencer_logic d_cosim(delay=20n simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"])
aseq [clk rst_n_d trig_d range_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ t_phase7_d t_phase6_d t_phase5_d t_phase4_d t_phase3_d t_phase2_d t_phase1_d t_phase0_d t_gap7_d t_gap6_d t_gap5_d t_gap4_d t_gap3_d t_gap2_d t_gap1_d t_gap0_d t_dis7_d t_dis6_d t_dis5_d t_dis4_d t_dis3_d t_dis2_d t_dis1_d t_dis0_d]
+ [busy_d chg1_d chg2_d cs_run_d rel1_d rel2_d reli_d sel1_d sel2_d en_d hi_d rm_sink_d rm_out_d rm_run_d sk_out_d sk_run_d dis_off_d] sequencer_logic

* Registered outputs through kit buffers on VDDL
aout [busy_d chg1_d chg2_d cs_run_d rel1_d rel2_d reli_d sel1_d sel2_d en_d hi_d rm_sink_d rm_out_d rm_run_d sk_out_d sk_run_d dis_off_d]
+ [busy_q chg1_q chg2_q cs_run_q rel1_q rel2_q reli_q sel1_q sel2_q en_q hi_q rm_sink_q rm_out_q rm_run_q sk_out_q sk_run_q dis_off_q] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd_logic} t_rise=1n t_fall=1n)
xbuf_busy     BUSY       busy_q     VDDL VSS sg13g2_buf_1
xbuf_chg1     chg1       chg1_q     VDDL VSS sg13g2_buf_1
xbuf_chg2     chg2       chg2_q     VDDL VSS sg13g2_buf_1
xbuf_cs_run   cs_run     cs_run_q   VDDL VSS sg13g2_buf_1
xbuf_rel1     rel1       rel1_q     VDDL VSS sg13g2_buf_1
xbuf_rel2     rel2       rel2_q     VDDL VSS sg13g2_buf_1
xbuf_reli     reli       reli_q     VDDL VSS sg13g2_buf_1
xbuf_sel1     sel1       sel1_q     VDDL VSS sg13g2_buf_1
xbuf_sel2     sel2       sel2_q     VDDL VSS sg13g2_buf_1
xbuf_en       en         en_q       VDDL VSS sg13g2_buf_1
xbuf_hi       hi         hi_q       VDDL VSS sg13g2_buf_1
xbuf_rm_sink  rm_sink    rm_sink_q  VDDL VSS sg13g2_buf_1
xbuf_rm_out   rm_out     rm_out_q   VDDL VSS sg13g2_buf_1
xbuf_rm_run   rm_run     rm_run_q   VDDL VSS sg13g2_buf_1
xbuf_sk_out   sk_out     sk_out_q   VDDL VSS sg13g2_buf_1
xbuf_sk_run   sk_run     sk_run_q   VDDL VSS sg13g2_buf_1
xbuf_dis_off  dis_off    dis_off_q  VDDL VSS sg13g2_buf_1

* Analog channel
xana VDD VDDL VSS IREF OUT RET
+ chg1 chg2 cs_run rel1 rel2 reli sel1 sel2 en hi rm_sink rm_out rm_run sk_out sk_run dis_off stim_analog

.ends stim_channel
