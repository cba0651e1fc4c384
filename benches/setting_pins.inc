* ----------------------------------------------------------------------------
* setting_pins.inc  setting pins of the channel from parameters
* ----------------------------------------------------------------------------
.subckt setting_pins VSS RANGE
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ T_PHASE7 T_PHASE6 T_PHASE5 T_PHASE4 T_PHASE3 T_PHASE2 T_PHASE1 T_PHASE0
+ T_GAP7 T_GAP6 T_GAP5 T_GAP4 T_GAP3 T_GAP2 T_GAP1 T_GAP0
+ T_DIS7 T_DIS6 T_DIS5 T_DIS4 T_DIS3 T_DIS2 T_DIS1 T_DIS0
+ code=0 code2=0 code3=0 t_code2=1 t_code3=2 high_range=0 t_phase=0 t_gap=0 t_dis=0

* Bit k of a setting x is floor(x/2^k) - 2 floor(x/2^(k+1))
vrange RANGE VSS {vdd_logic*high_range}

* CODE changes to code2 at t_code2 and to code3 at t_code3
vcode9 CODE9 VSS pwl(0 {vdd_logic*(floor(code/512)-2*floor(code/1024))}
+ {t_code2} {vdd_logic*(floor(code/512)-2*floor(code/1024))} {t_code2+5n} {vdd_logic*(floor(code2/512)-2*floor(code2/1024))}
+ {t_code3} {vdd_logic*(floor(code2/512)-2*floor(code2/1024))} {t_code3+5n} {vdd_logic*(floor(code3/512)-2*floor(code3/1024))})
vcode8 CODE8 VSS pwl(0 {vdd_logic*(floor(code/256)-2*floor(code/512))}
+ {t_code2} {vdd_logic*(floor(code/256)-2*floor(code/512))} {t_code2+5n} {vdd_logic*(floor(code2/256)-2*floor(code2/512))}
+ {t_code3} {vdd_logic*(floor(code2/256)-2*floor(code2/512))} {t_code3+5n} {vdd_logic*(floor(code3/256)-2*floor(code3/512))})
vcode7 CODE7 VSS pwl(0 {vdd_logic*(floor(code/128)-2*floor(code/256))}
+ {t_code2} {vdd_logic*(floor(code/128)-2*floor(code/256))} {t_code2+5n} {vdd_logic*(floor(code2/128)-2*floor(code2/256))}
+ {t_code3} {vdd_logic*(floor(code2/128)-2*floor(code2/256))} {t_code3+5n} {vdd_logic*(floor(code3/128)-2*floor(code3/256))})
vcode6 CODE6 VSS pwl(0 {vdd_logic*(floor(code/64)-2*floor(code/128))}
+ {t_code2} {vdd_logic*(floor(code/64)-2*floor(code/128))} {t_code2+5n} {vdd_logic*(floor(code2/64)-2*floor(code2/128))}
+ {t_code3} {vdd_logic*(floor(code2/64)-2*floor(code2/128))} {t_code3+5n} {vdd_logic*(floor(code3/64)-2*floor(code3/128))})
vcode5 CODE5 VSS pwl(0 {vdd_logic*(floor(code/32)-2*floor(code/64))}
+ {t_code2} {vdd_logic*(floor(code/32)-2*floor(code/64))} {t_code2+5n} {vdd_logic*(floor(code2/32)-2*floor(code2/64))}
+ {t_code3} {vdd_logic*(floor(code2/32)-2*floor(code2/64))} {t_code3+5n} {vdd_logic*(floor(code3/32)-2*floor(code3/64))})
vcode4 CODE4 VSS pwl(0 {vdd_logic*(floor(code/16)-2*floor(code/32))}
+ {t_code2} {vdd_logic*(floor(code/16)-2*floor(code/32))} {t_code2+5n} {vdd_logic*(floor(code2/16)-2*floor(code2/32))}
+ {t_code3} {vdd_logic*(floor(code2/16)-2*floor(code2/32))} {t_code3+5n} {vdd_logic*(floor(code3/16)-2*floor(code3/32))})
vcode3 CODE3 VSS pwl(0 {vdd_logic*(floor(code/8)-2*floor(code/16))}
+ {t_code2} {vdd_logic*(floor(code/8)-2*floor(code/16))} {t_code2+5n} {vdd_logic*(floor(code2/8)-2*floor(code2/16))}
+ {t_code3} {vdd_logic*(floor(code2/8)-2*floor(code2/16))} {t_code3+5n} {vdd_logic*(floor(code3/8)-2*floor(code3/16))})
vcode2 CODE2 VSS pwl(0 {vdd_logic*(floor(code/4)-2*floor(code/8))}
+ {t_code2} {vdd_logic*(floor(code/4)-2*floor(code/8))} {t_code2+5n} {vdd_logic*(floor(code2/4)-2*floor(code2/8))}
+ {t_code3} {vdd_logic*(floor(code2/4)-2*floor(code2/8))} {t_code3+5n} {vdd_logic*(floor(code3/4)-2*floor(code3/8))})
vcode1 CODE1 VSS pwl(0 {vdd_logic*(floor(code/2)-2*floor(code/4))}
+ {t_code2} {vdd_logic*(floor(code/2)-2*floor(code/4))} {t_code2+5n} {vdd_logic*(floor(code2/2)-2*floor(code2/4))}
+ {t_code3} {vdd_logic*(floor(code2/2)-2*floor(code2/4))} {t_code3+5n} {vdd_logic*(floor(code3/2)-2*floor(code3/4))})
vcode0 CODE0 VSS pwl(0 {vdd_logic*(floor(code/1)-2*floor(code/2))}
+ {t_code2} {vdd_logic*(floor(code/1)-2*floor(code/2))} {t_code2+5n} {vdd_logic*(floor(code2/1)-2*floor(code2/2))}
+ {t_code3} {vdd_logic*(floor(code2/1)-2*floor(code2/2))} {t_code3+5n} {vdd_logic*(floor(code3/1)-2*floor(code3/2))})

* T_PHASE
vt_phase7 T_PHASE7 VSS {vdd_logic*(floor(t_phase/128)-2*floor(t_phase/256))}
vt_phase6 T_PHASE6 VSS {vdd_logic*(floor(t_phase/64)-2*floor(t_phase/128))}
vt_phase5 T_PHASE5 VSS {vdd_logic*(floor(t_phase/32)-2*floor(t_phase/64))}
vt_phase4 T_PHASE4 VSS {vdd_logic*(floor(t_phase/16)-2*floor(t_phase/32))}
vt_phase3 T_PHASE3 VSS {vdd_logic*(floor(t_phase/8)-2*floor(t_phase/16))}
vt_phase2 T_PHASE2 VSS {vdd_logic*(floor(t_phase/4)-2*floor(t_phase/8))}
vt_phase1 T_PHASE1 VSS {vdd_logic*(floor(t_phase/2)-2*floor(t_phase/4))}
vt_phase0 T_PHASE0 VSS {vdd_logic*(floor(t_phase/1)-2*floor(t_phase/2))}

* T_GAP
vt_gap7 T_GAP7 VSS {vdd_logic*(floor(t_gap/128)-2*floor(t_gap/256))}
vt_gap6 T_GAP6 VSS {vdd_logic*(floor(t_gap/64)-2*floor(t_gap/128))}
vt_gap5 T_GAP5 VSS {vdd_logic*(floor(t_gap/32)-2*floor(t_gap/64))}
vt_gap4 T_GAP4 VSS {vdd_logic*(floor(t_gap/16)-2*floor(t_gap/32))}
vt_gap3 T_GAP3 VSS {vdd_logic*(floor(t_gap/8)-2*floor(t_gap/16))}
vt_gap2 T_GAP2 VSS {vdd_logic*(floor(t_gap/4)-2*floor(t_gap/8))}
vt_gap1 T_GAP1 VSS {vdd_logic*(floor(t_gap/2)-2*floor(t_gap/4))}
vt_gap0 T_GAP0 VSS {vdd_logic*(floor(t_gap/1)-2*floor(t_gap/2))}

* T_DIS
vt_dis7 T_DIS7 VSS {vdd_logic*(floor(t_dis/128)-2*floor(t_dis/256))}
vt_dis6 T_DIS6 VSS {vdd_logic*(floor(t_dis/64)-2*floor(t_dis/128))}
vt_dis5 T_DIS5 VSS {vdd_logic*(floor(t_dis/32)-2*floor(t_dis/64))}
vt_dis4 T_DIS4 VSS {vdd_logic*(floor(t_dis/16)-2*floor(t_dis/32))}
vt_dis3 T_DIS3 VSS {vdd_logic*(floor(t_dis/8)-2*floor(t_dis/16))}
vt_dis2 T_DIS2 VSS {vdd_logic*(floor(t_dis/4)-2*floor(t_dis/8))}
vt_dis1 T_DIS1 VSS {vdd_logic*(floor(t_dis/2)-2*floor(t_dis/4))}
vt_dis0 T_DIS0 VSS {vdd_logic*(floor(t_dis/1)-2*floor(t_dis/2))}

.ends setting_pins
