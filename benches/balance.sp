* balance: anodic against cathodic charge at full scale, run ends with ANODIC
.param code=1023 high_range=1 t_phase=100 t_gap=50 t_dis=100
.param asym=0 code_a=0 t_anodic=0 trim=0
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

* Anodic code and width of the pulse, the width with its trim
.param code2={asym ? code_a : code}
.param t_anodic_trimmed={(asym ? t_anodic : t_phase)*(1 + trim/1024)}

* Channel, triggered at 3 us, its cycle starting with WAKE
xrig OUT RET BUSY 0 channel_rig
+ code={code} high_range={high_range} t_phase={t_phase} t_gap={t_gap} t_dis={t_dis}
+ asym={asym} anodic_code={code_a} t_anodic={t_anodic} trim={trim}

* Settings as nodes for the measurements below
vpcode  pcode  0 {code}
vpphase pphase 0 {t_phase}
vpgap   pgap   0 {t_gap}
vphr    phr    0 {high_range}
vpcode2 pcode2 0 {code2}
vpano   pano   0 {t_anodic_trimmed}

* Time points around every state change, so the logic bridge never cuts a
* step back (design notes, section 41)
xguard 0 step_guard code={code} code2={code2} t_phase={t_phase} t_gap={t_gap}
+ anodic_clocks={floor(15*t_anodic_trimmed + 0.5)}

* Trapezoidal steps of up to 2 us, or the shorter phase over 20 down to 50 ns,
* so that a short phase keeps points of its own between its edges.
.param t_shorter={min(t_phase, t_anodic_trimmed)}
.tran 0.1u {3u + wake_us*1u + anodic_end2_s(code, code2, t_phase, t_gap, t_anodic_trimmed) + 3u} 0
+ {max(50n, min(2u, t_shorter*50n))}

.control
save v(out) v(ret) v(busy) v(xrig.xdut.sk_out) v(xrig.xdut.rm_out) v(pcode) v(pphase) v(pgap) v(phr) v(pcode2) v(pano)
+ v(xrig.xdut.chg2) v(xrig.xdut.xana.xcore.c1) v(xrig.xdut.xana.xcore.c2) v(xrig.xdut.xana.xvi.fb)
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(out) v(ret) v(busy) v(xrig.xdut.sk_out) v(xrig.xdut.rm_out)
+ v(pcode) v(pphase) v(pgap) v(phr) v(pcode2) v(pano)
+ v(xrig.xdut.chg2) v(xrig.xdut.xana.xcore.c1) v(xrig.xdut.xana.xcore.c2) v(xrig.xdut.xana.xvi.fb)
.endc
.end
