* settle: cathodic current against its final value, code 16 after idle, then code 1023
.param high_range=1 t_phase=20 t_gap=5 t_dis=5
.param code_a=16 code_b=1023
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

* Two cycles, the second triggered when the first has ended
.param t_trig_b={3u + wake_us*1u + cycle_s(code_a, t_phase, t_gap, t_dis)}
xrig OUT RET BUSY 0 channel_rig
+ code={code_a} code2={code_b} code3={code_b} t_trig2={t_trig_b} t_trig3=1
+ high_range={high_range} t_phase={t_phase} t_gap={t_gap} t_dis={t_dis}

* Settings as nodes for the measurements below
vpcode1 pcode1 0 {code_a}
vpcode2 pcode2 0 {code_b}
vpphase pphase 0 {t_phase}
vphr    phr    0 {high_range}

* Time points around every state change of both cycles, so the logic bridge
* never cuts a step back (design notes, section 41)
xguard_a 0 step_guard code={code_a} code2={code_a} t_phase={t_phase} t_gap={t_gap}
+ anodic_clocks={15*t_phase} t_dis={t_dis}
xguard_b 0 step_guard t_trig={t_trig_b} wakes=0 code={code_b} code2={code_b} t_phase={t_phase}
+ t_gap={t_gap} anodic_clocks={15*t_phase} t_dis={t_dis}

* The run ends 3 us after the second CATHODIC. Trapezoidal steps of up to 0.5 us
* (design notes, section 40).
.tran 0.1u {t_trig_b + cathodic_s(code_b) + t_phase*1u + 3u} 0 0.5u

.control
save v(out) v(ret) v(busy) v(xrig.xdut.sk_out) v(xrig.xdut.rm_out) v(pcode1) v(pcode2) v(pphase) v(phr)
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(out) v(ret) v(busy) v(xrig.xdut.sk_out) v(xrig.xdut.rm_out)
+ v(pcode1) v(pcode2) v(pphase) v(phr)
.endc
.end
