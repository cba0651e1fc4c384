* ----------------------------------------------------------------------------
* stim_channel.sp  analog channel, sequencer and logic buffers
* ----------------------------------------------------------------------------
.subckt stim_channel VDD VDDL VSS IREF OUT RET BUSY clk RST_N TRIG LP RANGE
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ T_PHASE7 T_PHASE6 T_PHASE5 T_PHASE4 T_PHASE3 T_PHASE2 T_PHASE1 T_PHASE0
+ T_GAP7 T_GAP6 T_GAP5 T_GAP4 T_GAP3 T_GAP2 T_GAP1 T_GAP0
+ T_DIS7 T_DIS6 T_DIS5 T_DIS4 T_DIS3 T_DIS2 T_DIS1 T_DIS0
+ ASYM CODE_A9 CODE_A8 CODE_A7 CODE_A6 CODE_A5 CODE_A4 CODE_A3 CODE_A2 CODE_A1 CODE_A0
+ T_ANODIC7 T_ANODIC6 T_ANODIC5 T_ANODIC4 T_ANODIC3 T_ANODIC2 T_ANODIC1 T_ANODIC0 TRIM_HIGH5 TRIM_HIGH4 TRIM_HIGH3 TRIM_HIGH2 TRIM_HIGH1 TRIM_HIGH0
+ TRIM_LOW5 TRIM_LOW4 TRIM_LOW3 TRIM_LOW2 TRIM_LOW1 TRIM_LOW0

* Input pins into the event domain
* clk is an event-driven node, so the 15 MHz clock adds no analog time points.
apins [LP RST_N TRIG RANGE CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1
+ CODE0 T_PHASE7 T_PHASE6 T_PHASE5 T_PHASE4 T_PHASE3 T_PHASE2 T_PHASE1 T_PHASE0 T_GAP7 T_GAP6
+ T_GAP5 T_GAP4 T_GAP3 T_GAP2 T_GAP1 T_GAP0 T_DIS7 T_DIS6 T_DIS5 T_DIS4 T_DIS3 T_DIS2 T_DIS1 T_DIS0
+ ASYM CODE_A9 CODE_A8 CODE_A7 CODE_A6 CODE_A5 CODE_A4 CODE_A3 CODE_A2 CODE_A1 CODE_A0
+ T_ANODIC7 T_ANODIC6 T_ANODIC5 T_ANODIC4 T_ANODIC3 T_ANODIC2 T_ANODIC1 T_ANODIC0 TRIM_HIGH5 TRIM_HIGH4 TRIM_HIGH3 TRIM_HIGH2 TRIM_HIGH1 TRIM_HIGH0
+ TRIM_LOW5 TRIM_LOW4 TRIM_LOW3 TRIM_LOW2 TRIM_LOW1 TRIM_LOW0]
+ [lp_d rst_n_d trig_d range_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d
+ code0_d t_phase7_d t_phase6_d t_phase5_d t_phase4_d t_phase3_d t_phase2_d t_phase1_d t_phase0_d t_gap7_d t_gap6_d
+ t_gap5_d t_gap4_d t_gap3_d t_gap2_d t_gap1_d t_gap0_d t_dis7_d t_dis6_d t_dis5_d t_dis4_d t_dis3_d t_dis2_d t_dis1_d t_dis0_d
+ asym_d code_a9_d code_a8_d code_a7_d code_a6_d code_a5_d code_a4_d code_a3_d code_a2_d code_a1_d code_a0_d
+ t_anodic7_d t_anodic6_d t_anodic5_d t_anodic4_d t_anodic3_d t_anodic2_d t_anodic1_d t_anodic0_d trim_high5_d trim_high4_d trim_high3_d trim_high2_d trim_high1_d trim_high0_d
+ trim_low5_d trim_low4_d trim_low3_d trim_low2_d trim_low1_d trim_low0_d] pin_in
.model pin_in adc_bridge(in_low={0.3*vdd_logic} in_high={0.7*vdd_logic})

* Sequencer
* Port order: ctl_in[14:0], time_in[23:0] and mode_in[30:0], most significant
* bit first.
* Every output is registered, so the bridge gives them one fixed 60 ns
* clock-to-output latency. The bridge cannot undo an accepted analog step. When
* an output changed more than 60 ns before the end of a step, it cuts that step
* back to just after the change, so the change still reaches the analog side
* 60 ns after its clock edge (design notes, sections 15 and 41).
.model sequencer_logic d_cosim(delay=60n simulation="$ROOT/build/sequencer_cosim.so")
aseq [lp_d clk rst_n_d trig_d range_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ t_phase7_d t_phase6_d t_phase5_d t_phase4_d t_phase3_d t_phase2_d t_phase1_d t_phase0_d t_gap7_d t_gap6_d t_gap5_d t_gap4_d t_gap3_d t_gap2_d t_gap1_d t_gap0_d t_dis7_d t_dis6_d t_dis5_d t_dis4_d t_dis3_d t_dis2_d t_dis1_d t_dis0_d
+ asym_d code_a9_d code_a8_d code_a7_d code_a6_d code_a5_d code_a4_d code_a3_d code_a2_d code_a1_d code_a0_d
+ t_anodic7_d t_anodic6_d t_anodic5_d t_anodic4_d t_anodic3_d t_anodic2_d t_anodic1_d t_anodic0_d trim_high5_d trim_high4_d trim_high3_d trim_high2_d trim_high1_d trim_high0_d
+ trim_low5_d trim_low4_d trim_low3_d trim_low2_d trim_low1_d trim_low0_d]
+ [pd_d busy_d chg1_d chg2_d cs_run_d rel1_d rel2_d reli_d sel1_d sel2_d en_d hi_d rm_away_d rm_out_d rm_dump_d sk_out_d sk_run_d dis_off_d] sequencer_logic

* Output skew
* Each registered output reaches its bridge with its own clock-to-output skew,
* 20 ps apart. When all bridges changed at one instant they posted coincident
* breakpoints, and ngspice then forced a minimum-size step that could not
* converge (design notes, section 21).
askew_pd       pd_d       pd_k       skew_pd
askew_busy     busy_d     busy_k     skew_busy
askew_chg1     chg1_d     chg1_k     skew_chg1
askew_chg2     chg2_d     chg2_k     skew_chg2
askew_cs_run   cs_run_d   cs_run_k   skew_cs_run
askew_rel1     rel1_d     rel1_k     skew_rel1
askew_rel2     rel2_d     rel2_k     skew_rel2
askew_reli     reli_d     reli_k     skew_reli
askew_sel1     sel1_d     sel1_k     skew_sel1
askew_sel2     sel2_d     sel2_k     skew_sel2
askew_en       en_d       en_k       skew_en
askew_hi       hi_d       hi_k       skew_hi
askew_rm_away  rm_away_d  rm_away_k  skew_rm_away
askew_rm_out   rm_out_d   rm_out_k   skew_rm_out
askew_rm_dump   rm_dump_d   rm_dump_k   skew_rm_dump
askew_sk_out   sk_out_d   sk_out_k   skew_sk_out
askew_sk_run   sk_run_d   sk_run_k   skew_sk_run
askew_dis_off  dis_off_d  dis_off_k  skew_dis_off
.model skew_busy     d_buffer(rise_delay=10p fall_delay=10p)
.model skew_chg1     d_buffer(rise_delay=30p fall_delay=30p)
.model skew_chg2     d_buffer(rise_delay=50p fall_delay=50p)
.model skew_cs_run   d_buffer(rise_delay=70p fall_delay=70p)
.model skew_rel1     d_buffer(rise_delay=90p fall_delay=90p)
.model skew_rel2     d_buffer(rise_delay=110p fall_delay=110p)
.model skew_reli     d_buffer(rise_delay=130p fall_delay=130p)
.model skew_sel1     d_buffer(rise_delay=150p fall_delay=150p)
.model skew_sel2     d_buffer(rise_delay=170p fall_delay=170p)
.model skew_en       d_buffer(rise_delay=190p fall_delay=190p)
.model skew_hi       d_buffer(rise_delay=210p fall_delay=210p)
.model skew_rm_away  d_buffer(rise_delay=230p fall_delay=230p)
.model skew_rm_out   d_buffer(rise_delay=250p fall_delay=250p)
.model skew_rm_dump   d_buffer(rise_delay=270p fall_delay=270p)
.model skew_sk_out   d_buffer(rise_delay=290p fall_delay=290p)
.model skew_sk_run   d_buffer(rise_delay=310p fall_delay=310p)
.model skew_dis_off  d_buffer(rise_delay=330p fall_delay=330p)
.model skew_pd       d_buffer(rise_delay=350p fall_delay=350p)

* Registered outputs through kit buffers on VDDL
aout [pd_k busy_k chg1_k chg2_k cs_run_k rel1_k rel2_k reli_k sel1_k sel2_k
+ en_k hi_k rm_away_k rm_out_k rm_dump_k sk_out_k sk_run_k dis_off_k]
+ [pd_q busy_q chg1_q chg2_q cs_run_q rel1_q rel2_q reli_q sel1_q sel2_q
+ en_q hi_q rm_away_q rm_out_q rm_dump_q sk_out_q sk_run_q dis_off_q] logic_out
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
xbuf_rm_away  rm_away    rm_away_q  VDDL VSS sg13g2_buf_1
xbuf_rm_out   rm_out     rm_out_q   VDDL VSS sg13g2_buf_1
xbuf_rm_dump   rm_dump     rm_dump_q   VDDL VSS sg13g2_buf_1
xbuf_sk_out   sk_out     sk_out_q   VDDL VSS sg13g2_buf_1
xbuf_sk_run   sk_run     sk_run_q   VDDL VSS sg13g2_buf_1
xbuf_dis_off  dis_off    dis_off_q  VDDL VSS sg13g2_buf_1
xbuf_pd       pd         pd_q       VDDL VSS sg13g2_buf_1

* Analog channel
xana VDD VDDL VSS IREF OUT RET
+ chg1 chg2 cs_run rel1 rel2 reli sel1 sel2 en hi rm_away rm_out rm_dump sk_out sk_run dis_off pd stim_analog

.ends stim_channel
