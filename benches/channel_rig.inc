* ----------------------------------------------------------------------------
* channel_rig.inc  channel with its clock, pins and settings
* ----------------------------------------------------------------------------
.subckt channel_rig OUT RET BUSY VSS
+ code=1023 code2=1023 code3=1023 code4=1023 code5=1023 code6=1023 code7=1023
+ high_range=1 t_phase=100 t_gap=50 t_dis=20 asym=0 anodic_code=0 t_anodic=0 trim=0
+ t_reset=1u t_trig=3u t_trig2=1 t_trig3=2 t_trig4=3 t_trig5=4 t_trig6=5 t_trig7=6
+ t_reset_again=3 t_lp_on=1 t_lp_off=2

* Supplies and reference
vdd   vdd_s  VSS {vdd}
vddl  vddl_s VSS {vdd_logic}
rvdd  vdd_s  VDD  1
rvddl vddl_s VDDL 1
cvdd  VDD  VSS 1n
cvddl VDDL VSS 1n

* Reference sink
* The shared reference is a cascoded NMOS sink, so IREF sees its output
* impedance (about 1 GOhm) and 2 pF of pin and routing, not an ideal source.
vref_top ref_top VSS {vdd}
iref_in  ref_top ref_d 250n
xref_d   ref_d  ref_d  VSS   VSS sg13_hv_nmos w=4u l=20u as=2p ad=2p ps=9u pd=9u
xref_s   ref_s  ref_d  VSS   VSS sg13_hv_nmos w=4u l=20u as=2p ad=2p ps=9u pd=9u
vref_c   ref_c  VSS 1.5
xref_c   IREF   ref_c  ref_s VSS sg13_hv_nmos w=4u l=2u as=2p ad=2p ps=9u pd=9u
cref_pin IREF   VSS 2p

* Electrode pads
* OUT and RET leave the die through the kit's analog pad (sg13g2_IOPadAnalog),
* whose clamps and diodes load each pin with 0.26 pF and 0.4 nA (tt, 1.65 V). Its
* 60 off clamp fingers are merged into four devices (make pads). The clamp
* resistors return their bodies through the global substrate node.
xpad_out VSS VDD VSS VDD OUT out_core sg13g2_IOPadAnalog_merged
xpad_ret VSS VDD VSS VDD RET ret_core sg13g2_IOPadAnalog_merged

* Clock in the event domain
vctl ctl VSS 0.5
aclk ctl clk clock15
.model clock15 d_osc(cntl_array=[0 1] freq_array=[15e6 15e6] duty_cycle=0.5
+ init_phase=0 rise_delay=1e-10 fall_delay=1e-10)

* Reset release, an optional second reset, and up to seven triggers through 1 kOhm
* CODE moves to its next value 2 us before each later trigger.
vrst  rst_s  VSS pwl(0 0 {t_reset} 0 {t_reset+5n} {vdd_logic} {t_reset_again} {vdd_logic} {t_reset_again+5n} 0)
vtrig trig_s VSS pwl(0 0
+ {t_trig}  0 {t_trig+5n}  {vdd_logic} {t_trig+1u}  {vdd_logic} {t_trig+1u+5n}  0
+ {t_trig2} 0 {t_trig2+5n} {vdd_logic} {t_trig2+1u} {vdd_logic} {t_trig2+1u+5n} 0
+ {t_trig3} 0 {t_trig3+5n} {vdd_logic} {t_trig3+1u} {vdd_logic} {t_trig3+1u+5n} 0
+ {t_trig4} 0 {t_trig4+5n} {vdd_logic} {t_trig4+1u} {vdd_logic} {t_trig4+1u+5n} 0
+ {t_trig5} 0 {t_trig5+5n} {vdd_logic} {t_trig5+1u} {vdd_logic} {t_trig5+1u+5n} 0
+ {t_trig6} 0 {t_trig6+5n} {vdd_logic} {t_trig6+1u} {vdd_logic} {t_trig6+1u+5n} 0
+ {t_trig7} 0 {t_trig7+5n} {vdd_logic} {t_trig7+1u} {vdd_logic} {t_trig7+1u+5n} 0)
rrst  rst_s  RST_N 1k
rtrig trig_s TRIG  1k

* LP high from t_lp_on to t_lp_off
vlp lp_s VSS pwl(0 0 {t_lp_on} 0 {t_lp_on+5n} {vdd_logic} {t_lp_off} {vdd_logic} {t_lp_off+5n} 0)
rlp lp_s LP 1k

* Static settings
* anodic_code carries CODE_A, because decks use code_a for a cycle's code,
* and trim sets the words of both ranges.
xpins VSS RANGE
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ T_PHASE7 T_PHASE6 T_PHASE5 T_PHASE4 T_PHASE3 T_PHASE2 T_PHASE1 T_PHASE0
+ T_GAP7 T_GAP6 T_GAP5 T_GAP4 T_GAP3 T_GAP2 T_GAP1 T_GAP0
+ T_DIS7 T_DIS6 T_DIS5 T_DIS4 T_DIS3 T_DIS2 T_DIS1 T_DIS0
+ ASYM CODE_A9 CODE_A8 CODE_A7 CODE_A6 CODE_A5 CODE_A4 CODE_A3 CODE_A2 CODE_A1 CODE_A0
+ T_ANODIC7 T_ANODIC6 T_ANODIC5 T_ANODIC4 T_ANODIC3 T_ANODIC2 T_ANODIC1 T_ANODIC0
+ TRIM_HIGH5 TRIM_HIGH4 TRIM_HIGH3 TRIM_HIGH2 TRIM_HIGH1 TRIM_HIGH0
+ TRIM_LOW5 TRIM_LOW4 TRIM_LOW3 TRIM_LOW2 TRIM_LOW1 TRIM_LOW0
+ setting_pins
+ code={code} code2={code2} code3={code3} code4={code4} code5={code5} code6={code6} code7={code7}
+ t_code2={t_trig2-2u} t_code3={t_trig3-2u} t_code4={t_trig4-2u}
+ t_code5={t_trig5-2u} t_code6={t_trig6-2u} t_code7={t_trig7-2u}
+ high_range={high_range} t_phase={t_phase} t_gap={t_gap} t_dis={t_dis}
+ asym={asym} anodic_code={anodic_code} t_anodic={t_anodic} trim_high={trim} trim_low={trim}

* Channel
xdut VDD VDDL VSS IREF OUT RET BUSY clk RST_N TRIG LP RANGE
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ T_PHASE7 T_PHASE6 T_PHASE5 T_PHASE4 T_PHASE3 T_PHASE2 T_PHASE1 T_PHASE0
+ T_GAP7 T_GAP6 T_GAP5 T_GAP4 T_GAP3 T_GAP2 T_GAP1 T_GAP0
+ T_DIS7 T_DIS6 T_DIS5 T_DIS4 T_DIS3 T_DIS2 T_DIS1 T_DIS0
+ ASYM CODE_A9 CODE_A8 CODE_A7 CODE_A6 CODE_A5 CODE_A4 CODE_A3 CODE_A2 CODE_A1 CODE_A0
+ T_ANODIC7 T_ANODIC6 T_ANODIC5 T_ANODIC4 T_ANODIC3 T_ANODIC2 T_ANODIC1 T_ANODIC0
+ TRIM_HIGH5 TRIM_HIGH4 TRIM_HIGH3 TRIM_HIGH2 TRIM_HIGH1 TRIM_HIGH0
+ TRIM_LOW5 TRIM_LOW4 TRIM_LOW3 TRIM_LOW2 TRIM_LOW1 TRIM_LOW0
+ stim_channel

.ends channel_rig

* Substrate
* The kit's pad cells tie their rppd bodies to the global node sub!.
.global sub!
vsubstrate sub! 0 0
