* ----------------------------------------------------------------------------
* setting_pins.inc  setting pins of the channel from parameters
* ----------------------------------------------------------------------------
* Bit of a setting x at weight w
.func bit_of(x, w) {floor(x/w) - 2*floor(x/(2*w))}

.subckt setting_pins VSS RANGE
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ T_PHASE7 T_PHASE6 T_PHASE5 T_PHASE4 T_PHASE3 T_PHASE2 T_PHASE1 T_PHASE0
+ T_GAP7 T_GAP6 T_GAP5 T_GAP4 T_GAP3 T_GAP2 T_GAP1 T_GAP0
+ T_DIS7 T_DIS6 T_DIS5 T_DIS4 T_DIS3 T_DIS2 T_DIS1 T_DIS0
+ ASYM CODE_A9 CODE_A8 CODE_A7 CODE_A6 CODE_A5 CODE_A4 CODE_A3 CODE_A2 CODE_A1 CODE_A0
+ T_ANODIC7 T_ANODIC6 T_ANODIC5 T_ANODIC4 T_ANODIC3 T_ANODIC2 T_ANODIC1 T_ANODIC0
+ TRIM_HIGH5 TRIM_HIGH4 TRIM_HIGH3 TRIM_HIGH2 TRIM_HIGH1 TRIM_HIGH0
+ TRIM_LOW5 TRIM_LOW4 TRIM_LOW3 TRIM_LOW2 TRIM_LOW1 TRIM_LOW0
+ code=0 code2=0 code3=0 code4=0 code5=0 code6=0 code7=0
+ t_code2=1 t_code3=2 t_code4=3 t_code5=4 t_code6=5 t_code7=6
+ high_range=0 t_phase=0 t_gap=0 t_dis=0 asym=0 anodic_code=0 t_anodic=0 trim_high=0 trim_low=0

vrange RANGE VSS {vdd_logic*high_range}

* CODE steps through code2 to code7 at t_code2 to t_code7
vcode9 CODE9 VSS pwl(0 {vdd_logic*bit_of(code, 512)}
+ {t_code2} {vdd_logic*bit_of(code, 512)} {t_code2+5n} {vdd_logic*bit_of(code2, 512)}
+ {t_code3} {vdd_logic*bit_of(code2, 512)} {t_code3+5n} {vdd_logic*bit_of(code3, 512)}
+ {t_code4} {vdd_logic*bit_of(code3, 512)} {t_code4+5n} {vdd_logic*bit_of(code4, 512)}
+ {t_code5} {vdd_logic*bit_of(code4, 512)} {t_code5+5n} {vdd_logic*bit_of(code5, 512)}
+ {t_code6} {vdd_logic*bit_of(code5, 512)} {t_code6+5n} {vdd_logic*bit_of(code6, 512)}
+ {t_code7} {vdd_logic*bit_of(code6, 512)} {t_code7+5n} {vdd_logic*bit_of(code7, 512)})
vcode8 CODE8 VSS pwl(0 {vdd_logic*bit_of(code, 256)}
+ {t_code2} {vdd_logic*bit_of(code, 256)} {t_code2+5n} {vdd_logic*bit_of(code2, 256)}
+ {t_code3} {vdd_logic*bit_of(code2, 256)} {t_code3+5n} {vdd_logic*bit_of(code3, 256)}
+ {t_code4} {vdd_logic*bit_of(code3, 256)} {t_code4+5n} {vdd_logic*bit_of(code4, 256)}
+ {t_code5} {vdd_logic*bit_of(code4, 256)} {t_code5+5n} {vdd_logic*bit_of(code5, 256)}
+ {t_code6} {vdd_logic*bit_of(code5, 256)} {t_code6+5n} {vdd_logic*bit_of(code6, 256)}
+ {t_code7} {vdd_logic*bit_of(code6, 256)} {t_code7+5n} {vdd_logic*bit_of(code7, 256)})
vcode7 CODE7 VSS pwl(0 {vdd_logic*bit_of(code, 128)}
+ {t_code2} {vdd_logic*bit_of(code, 128)} {t_code2+5n} {vdd_logic*bit_of(code2, 128)}
+ {t_code3} {vdd_logic*bit_of(code2, 128)} {t_code3+5n} {vdd_logic*bit_of(code3, 128)}
+ {t_code4} {vdd_logic*bit_of(code3, 128)} {t_code4+5n} {vdd_logic*bit_of(code4, 128)}
+ {t_code5} {vdd_logic*bit_of(code4, 128)} {t_code5+5n} {vdd_logic*bit_of(code5, 128)}
+ {t_code6} {vdd_logic*bit_of(code5, 128)} {t_code6+5n} {vdd_logic*bit_of(code6, 128)}
+ {t_code7} {vdd_logic*bit_of(code6, 128)} {t_code7+5n} {vdd_logic*bit_of(code7, 128)})
vcode6 CODE6 VSS pwl(0 {vdd_logic*bit_of(code, 64)}
+ {t_code2} {vdd_logic*bit_of(code, 64)} {t_code2+5n} {vdd_logic*bit_of(code2, 64)}
+ {t_code3} {vdd_logic*bit_of(code2, 64)} {t_code3+5n} {vdd_logic*bit_of(code3, 64)}
+ {t_code4} {vdd_logic*bit_of(code3, 64)} {t_code4+5n} {vdd_logic*bit_of(code4, 64)}
+ {t_code5} {vdd_logic*bit_of(code4, 64)} {t_code5+5n} {vdd_logic*bit_of(code5, 64)}
+ {t_code6} {vdd_logic*bit_of(code5, 64)} {t_code6+5n} {vdd_logic*bit_of(code6, 64)}
+ {t_code7} {vdd_logic*bit_of(code6, 64)} {t_code7+5n} {vdd_logic*bit_of(code7, 64)})
vcode5 CODE5 VSS pwl(0 {vdd_logic*bit_of(code, 32)}
+ {t_code2} {vdd_logic*bit_of(code, 32)} {t_code2+5n} {vdd_logic*bit_of(code2, 32)}
+ {t_code3} {vdd_logic*bit_of(code2, 32)} {t_code3+5n} {vdd_logic*bit_of(code3, 32)}
+ {t_code4} {vdd_logic*bit_of(code3, 32)} {t_code4+5n} {vdd_logic*bit_of(code4, 32)}
+ {t_code5} {vdd_logic*bit_of(code4, 32)} {t_code5+5n} {vdd_logic*bit_of(code5, 32)}
+ {t_code6} {vdd_logic*bit_of(code5, 32)} {t_code6+5n} {vdd_logic*bit_of(code6, 32)}
+ {t_code7} {vdd_logic*bit_of(code6, 32)} {t_code7+5n} {vdd_logic*bit_of(code7, 32)})
vcode4 CODE4 VSS pwl(0 {vdd_logic*bit_of(code, 16)}
+ {t_code2} {vdd_logic*bit_of(code, 16)} {t_code2+5n} {vdd_logic*bit_of(code2, 16)}
+ {t_code3} {vdd_logic*bit_of(code2, 16)} {t_code3+5n} {vdd_logic*bit_of(code3, 16)}
+ {t_code4} {vdd_logic*bit_of(code3, 16)} {t_code4+5n} {vdd_logic*bit_of(code4, 16)}
+ {t_code5} {vdd_logic*bit_of(code4, 16)} {t_code5+5n} {vdd_logic*bit_of(code5, 16)}
+ {t_code6} {vdd_logic*bit_of(code5, 16)} {t_code6+5n} {vdd_logic*bit_of(code6, 16)}
+ {t_code7} {vdd_logic*bit_of(code6, 16)} {t_code7+5n} {vdd_logic*bit_of(code7, 16)})
vcode3 CODE3 VSS pwl(0 {vdd_logic*bit_of(code, 8)}
+ {t_code2} {vdd_logic*bit_of(code, 8)} {t_code2+5n} {vdd_logic*bit_of(code2, 8)}
+ {t_code3} {vdd_logic*bit_of(code2, 8)} {t_code3+5n} {vdd_logic*bit_of(code3, 8)}
+ {t_code4} {vdd_logic*bit_of(code3, 8)} {t_code4+5n} {vdd_logic*bit_of(code4, 8)}
+ {t_code5} {vdd_logic*bit_of(code4, 8)} {t_code5+5n} {vdd_logic*bit_of(code5, 8)}
+ {t_code6} {vdd_logic*bit_of(code5, 8)} {t_code6+5n} {vdd_logic*bit_of(code6, 8)}
+ {t_code7} {vdd_logic*bit_of(code6, 8)} {t_code7+5n} {vdd_logic*bit_of(code7, 8)})
vcode2 CODE2 VSS pwl(0 {vdd_logic*bit_of(code, 4)}
+ {t_code2} {vdd_logic*bit_of(code, 4)} {t_code2+5n} {vdd_logic*bit_of(code2, 4)}
+ {t_code3} {vdd_logic*bit_of(code2, 4)} {t_code3+5n} {vdd_logic*bit_of(code3, 4)}
+ {t_code4} {vdd_logic*bit_of(code3, 4)} {t_code4+5n} {vdd_logic*bit_of(code4, 4)}
+ {t_code5} {vdd_logic*bit_of(code4, 4)} {t_code5+5n} {vdd_logic*bit_of(code5, 4)}
+ {t_code6} {vdd_logic*bit_of(code5, 4)} {t_code6+5n} {vdd_logic*bit_of(code6, 4)}
+ {t_code7} {vdd_logic*bit_of(code6, 4)} {t_code7+5n} {vdd_logic*bit_of(code7, 4)})
vcode1 CODE1 VSS pwl(0 {vdd_logic*bit_of(code, 2)}
+ {t_code2} {vdd_logic*bit_of(code, 2)} {t_code2+5n} {vdd_logic*bit_of(code2, 2)}
+ {t_code3} {vdd_logic*bit_of(code2, 2)} {t_code3+5n} {vdd_logic*bit_of(code3, 2)}
+ {t_code4} {vdd_logic*bit_of(code3, 2)} {t_code4+5n} {vdd_logic*bit_of(code4, 2)}
+ {t_code5} {vdd_logic*bit_of(code4, 2)} {t_code5+5n} {vdd_logic*bit_of(code5, 2)}
+ {t_code6} {vdd_logic*bit_of(code5, 2)} {t_code6+5n} {vdd_logic*bit_of(code6, 2)}
+ {t_code7} {vdd_logic*bit_of(code6, 2)} {t_code7+5n} {vdd_logic*bit_of(code7, 2)})
vcode0 CODE0 VSS pwl(0 {vdd_logic*bit_of(code, 1)}
+ {t_code2} {vdd_logic*bit_of(code, 1)} {t_code2+5n} {vdd_logic*bit_of(code2, 1)}
+ {t_code3} {vdd_logic*bit_of(code2, 1)} {t_code3+5n} {vdd_logic*bit_of(code3, 1)}
+ {t_code4} {vdd_logic*bit_of(code3, 1)} {t_code4+5n} {vdd_logic*bit_of(code4, 1)}
+ {t_code5} {vdd_logic*bit_of(code4, 1)} {t_code5+5n} {vdd_logic*bit_of(code5, 1)}
+ {t_code6} {vdd_logic*bit_of(code5, 1)} {t_code6+5n} {vdd_logic*bit_of(code6, 1)}
+ {t_code7} {vdd_logic*bit_of(code6, 1)} {t_code7+5n} {vdd_logic*bit_of(code7, 1)})

* T_PHASE
vt_phase7 T_PHASE7 VSS {vdd_logic*bit_of(t_phase, 128)}
vt_phase6 T_PHASE6 VSS {vdd_logic*bit_of(t_phase, 64)}
vt_phase5 T_PHASE5 VSS {vdd_logic*bit_of(t_phase, 32)}
vt_phase4 T_PHASE4 VSS {vdd_logic*bit_of(t_phase, 16)}
vt_phase3 T_PHASE3 VSS {vdd_logic*bit_of(t_phase, 8)}
vt_phase2 T_PHASE2 VSS {vdd_logic*bit_of(t_phase, 4)}
vt_phase1 T_PHASE1 VSS {vdd_logic*bit_of(t_phase, 2)}
vt_phase0 T_PHASE0 VSS {vdd_logic*bit_of(t_phase, 1)}

* T_GAP
vt_gap7 T_GAP7 VSS {vdd_logic*bit_of(t_gap, 128)}
vt_gap6 T_GAP6 VSS {vdd_logic*bit_of(t_gap, 64)}
vt_gap5 T_GAP5 VSS {vdd_logic*bit_of(t_gap, 32)}
vt_gap4 T_GAP4 VSS {vdd_logic*bit_of(t_gap, 16)}
vt_gap3 T_GAP3 VSS {vdd_logic*bit_of(t_gap, 8)}
vt_gap2 T_GAP2 VSS {vdd_logic*bit_of(t_gap, 4)}
vt_gap1 T_GAP1 VSS {vdd_logic*bit_of(t_gap, 2)}
vt_gap0 T_GAP0 VSS {vdd_logic*bit_of(t_gap, 1)}

* T_DIS
vt_dis7 T_DIS7 VSS {vdd_logic*bit_of(t_dis, 128)}
vt_dis6 T_DIS6 VSS {vdd_logic*bit_of(t_dis, 64)}
vt_dis5 T_DIS5 VSS {vdd_logic*bit_of(t_dis, 32)}
vt_dis4 T_DIS4 VSS {vdd_logic*bit_of(t_dis, 16)}
vt_dis3 T_DIS3 VSS {vdd_logic*bit_of(t_dis, 8)}
vt_dis2 T_DIS2 VSS {vdd_logic*bit_of(t_dis, 4)}
vt_dis1 T_DIS1 VSS {vdd_logic*bit_of(t_dis, 2)}
vt_dis0 T_DIS0 VSS {vdd_logic*bit_of(t_dis, 1)}

* Anodic settings
vasym ASYM VSS {vdd_logic*asym}
vcode_a9 CODE_A9 VSS {vdd_logic*bit_of(anodic_code, 512)}
vcode_a8 CODE_A8 VSS {vdd_logic*bit_of(anodic_code, 256)}
vcode_a7 CODE_A7 VSS {vdd_logic*bit_of(anodic_code, 128)}
vcode_a6 CODE_A6 VSS {vdd_logic*bit_of(anodic_code, 64)}
vcode_a5 CODE_A5 VSS {vdd_logic*bit_of(anodic_code, 32)}
vcode_a4 CODE_A4 VSS {vdd_logic*bit_of(anodic_code, 16)}
vcode_a3 CODE_A3 VSS {vdd_logic*bit_of(anodic_code, 8)}
vcode_a2 CODE_A2 VSS {vdd_logic*bit_of(anodic_code, 4)}
vcode_a1 CODE_A1 VSS {vdd_logic*bit_of(anodic_code, 2)}
vcode_a0 CODE_A0 VSS {vdd_logic*bit_of(anodic_code, 1)}

vt_anodic7 T_ANODIC7 VSS {vdd_logic*bit_of(t_anodic, 128)}
vt_anodic6 T_ANODIC6 VSS {vdd_logic*bit_of(t_anodic, 64)}
vt_anodic5 T_ANODIC5 VSS {vdd_logic*bit_of(t_anodic, 32)}
vt_anodic4 T_ANODIC4 VSS {vdd_logic*bit_of(t_anodic, 16)}
vt_anodic3 T_ANODIC3 VSS {vdd_logic*bit_of(t_anodic, 8)}
vt_anodic2 T_ANODIC2 VSS {vdd_logic*bit_of(t_anodic, 4)}
vt_anodic1 T_ANODIC1 VSS {vdd_logic*bit_of(t_anodic, 2)}
vt_anodic0 T_ANODIC0 VSS {vdd_logic*bit_of(t_anodic, 1)}

* Trim words in two's complement
vtrim_high5 TRIM_HIGH5 VSS {vdd_logic*bit_of(trim_high + 64*(trim_high < 0), 32)}
vtrim_high4 TRIM_HIGH4 VSS {vdd_logic*bit_of(trim_high + 64*(trim_high < 0), 16)}
vtrim_high3 TRIM_HIGH3 VSS {vdd_logic*bit_of(trim_high + 64*(trim_high < 0), 8)}
vtrim_high2 TRIM_HIGH2 VSS {vdd_logic*bit_of(trim_high + 64*(trim_high < 0), 4)}
vtrim_high1 TRIM_HIGH1 VSS {vdd_logic*bit_of(trim_high + 64*(trim_high < 0), 2)}
vtrim_high0 TRIM_HIGH0 VSS {vdd_logic*bit_of(trim_high + 64*(trim_high < 0), 1)}

vtrim_low5 TRIM_LOW5 VSS {vdd_logic*bit_of(trim_low + 64*(trim_low < 0), 32)}
vtrim_low4 TRIM_LOW4 VSS {vdd_logic*bit_of(trim_low + 64*(trim_low < 0), 16)}
vtrim_low3 TRIM_LOW3 VSS {vdd_logic*bit_of(trim_low + 64*(trim_low < 0), 8)}
vtrim_low2 TRIM_LOW2 VSS {vdd_logic*bit_of(trim_low + 64*(trim_low < 0), 4)}
vtrim_low1 TRIM_LOW1 VSS {vdd_logic*bit_of(trim_low + 64*(trim_low < 0), 2)}
vtrim_low0 TRIM_LOW0 VSS {vdd_logic*bit_of(trim_low + 64*(trim_low < 0), 1)}

.ends setting_pins
