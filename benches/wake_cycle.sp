* wake_cycle: cathodic current of a cycle awake, then of one from low-power idle
.param code=16 high_range=1 t_phase=20 t_gap=5 t_dis=5 t_lp_idle=300u
.options method=trap reltol=1e-3 klu
.include circuits/stim_analog.sp
.include circuits/stim_channel.sp
.include benches/cycle_timing.inc
.include benches/setting_pins.inc
.include benches/channel_rig.inc
.include benches/step_guard.inc

* Electrode load, RET held at VDD/2 through 100 Ohm
rload OUT RET 1k
rret  RET mid 100
vmid  mid 0 {vdd/2}

* Two cycles of one code
* The first starts from the DC point of the awake channel, with the WAKE that
* follows every reset. LP then rises, the channel powers down, and the second
* cycle starts from t_lp_idle of low-power idle with WAKE. LP falls during that
* WAKE. Each cycle skips its anodic phase (ASYM with CODE_A = 0), which the
* comparison of the cathodic currents does not need.
.param t_cycle={wake_us*1u + cathodic_s(code) + (t_phase + max(t_gap, 5) + t_dis + 5)*1u}
.param t_lp_on={3u + t_cycle}
.param t_trig_b={t_lp_on + t_lp_idle}
xrig OUT RET BUSY 0 channel_rig
+ code={code} code2={code} t_trig2={t_trig_b} t_trig3=1
+ high_range={high_range} t_phase={t_phase} t_gap={t_gap} t_dis={t_dis}
+ asym=1 anodic_code=0 t_anodic=0 t_lp_on={t_lp_on} t_lp_off={t_trig_b + 2u}

* Settings as nodes for the measurements below
vpcode1 pcode1 0 {code}
vpcode2 pcode2 0 {code}
vphr    phr    0 {high_range}

* Time points around every state change and the rise of the power-down line,
* four clocks after LP's, so the logic bridge never cuts a step back (design
* notes, section 41)
xguard_a  0 step_guard t_trig=3u code={code} t_phase={t_phase} t_gap={t_gap} t_dis={t_dis} anodic=0
xguard_pd 0 guard_window t={t_lp_on + 4/15e6}
xguard_b  0 step_guard t_trig={t_trig_b} code={code} t_phase={t_phase} t_gap={t_gap} t_dis={t_dis} anodic=0

* Trapezoidal steps of up to 1 us (design notes, section 40)
.tran 0.1u {t_trig_b + wake_us*1u + cathodic_s(code) + t_phase*1u + 3u} 0 1u

.control
save v(out) v(ret) v(busy) v(xrig.xdut.sk_out) v(pcode1) v(pcode2) v(phr)
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(out) v(ret) v(busy) v(xrig.xdut.sk_out) v(pcode1) v(pcode2) v(phr)
.endc
.end
