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
* Port order: ctl_in[13:0] then time_in[23:0], most significant bit first.
.model sequencer_logic d_cosim(delay=5n simulation="$ROOT/build/sequencer_cosim.so")
aseq [clk rst_n_d trig_d range_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ t_phase7_d t_phase6_d t_phase5_d t_phase4_d t_phase3_d t_phase2_d t_phase1_d t_phase0_d t_gap7_d t_gap6_d t_gap5_d t_gap4_d t_gap3_d t_gap2_d t_gap1_d t_gap0_d t_dis7_d t_dis6_d t_dis5_d t_dis4_d t_dis3_d t_dis2_d t_dis1_d t_dis0_d]
+ [busy_d chg1_d chg2_d cs_run_d rel1_d rel2_d reli_d sel1_d sel2_d en_d hi_d rm_sink_d rm_out_d rm_run_d sk_out_d sk_run_d dis_off_d] sequencer_logic

* Edge warning
* The bridge cannot abandon a time step, and a control edge that lands on a long
* analog step stalls ngspice with 'timestep too small'. A dummy bridge therefore
* sees every output change 15 ns ahead of the real edge, and its breakpoints keep
* the analog step short when the real edge arrives through an event-domain delay.
awarn [busy_d chg1_d chg2_d cs_run_d rel1_d rel2_d reli_d sel1_d sel2_d
+ en_d hi_d rm_sink_d rm_out_d rm_run_d sk_out_d sk_run_d dis_off_d]
+ [busy_w chg1_w chg2_w cs_run_w rel1_w rel2_w reli_w sel1_w sel2_w
+ en_w hi_w rm_sink_w rm_out_w rm_run_w sk_out_w sk_run_w dis_off_w] logic_out
rwarn_busy     busy_w     VSS 1meg
rwarn_chg1     chg1_w     VSS 1meg
rwarn_chg2     chg2_w     VSS 1meg
rwarn_cs_run   cs_run_w   VSS 1meg
rwarn_rel1     rel1_w     VSS 1meg
rwarn_rel2     rel2_w     VSS 1meg
rwarn_reli     reli_w     VSS 1meg
rwarn_sel1     sel1_w     VSS 1meg
rwarn_sel2     sel2_w     VSS 1meg
rwarn_en       en_w       VSS 1meg
rwarn_hi       hi_w       VSS 1meg
rwarn_rm_sink  rm_sink_w  VSS 1meg
rwarn_rm_out   rm_out_w   VSS 1meg
rwarn_rm_run   rm_run_w   VSS 1meg
rwarn_sk_out   sk_out_w   VSS 1meg
rwarn_sk_run   sk_run_w   VSS 1meg
rwarn_dis_off  dis_off_w  VSS 1meg
adly_busy     busy_d     busy_e     edge_delay
adly_chg1     chg1_d     chg1_e     edge_delay
adly_chg2     chg2_d     chg2_e     edge_delay
adly_cs_run   cs_run_d   cs_run_e   edge_delay
adly_rel1     rel1_d     rel1_e     edge_delay
adly_rel2     rel2_d     rel2_e     edge_delay
adly_reli     reli_d     reli_e     edge_delay
adly_sel1     sel1_d     sel1_e     edge_delay
adly_sel2     sel2_d     sel2_e     edge_delay
adly_en       en_d       en_e       edge_delay
adly_hi       hi_d       hi_e       edge_delay
adly_rm_sink  rm_sink_d  rm_sink_e  edge_delay
adly_rm_out   rm_out_d   rm_out_e   edge_delay
adly_rm_run   rm_run_d   rm_run_e   edge_delay
adly_sk_out   sk_out_d   sk_out_e   edge_delay
adly_sk_run   sk_run_d   sk_run_e   edge_delay
adly_dis_off  dis_off_d  dis_off_e  edge_delay
.model edge_delay d_buffer(rise_delay=15n fall_delay=15n)

* Registered outputs through kit buffers on VDDL
aout [busy_e chg1_e chg2_e cs_run_e rel1_e rel2_e reli_e sel1_e sel2_e
+ en_e hi_e rm_sink_e rm_out_e rm_run_e sk_out_e sk_run_e dis_off_e]
+ [busy_q chg1_q chg2_q cs_run_q rel1_q rel2_q reli_q sel1_q sel2_q
+ en_q hi_q rm_sink_q rm_out_q rm_run_q sk_out_q sk_run_q dis_off_q] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd_logic} t_rise=5n t_fall=5n)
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
