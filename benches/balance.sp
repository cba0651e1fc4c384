* balance: anodic against cathodic charge at full scale, run ends with ANODIC
.param code=1023 high_range=1 t_phase=100 t_gap=50 t_dis=100
.options method=trap reltol=1e-3 klu
.include circuits/stim_analog.sp
.include circuits/stim_channel.sp
.include benches/cycle_timing.inc
.include benches/setting_pins.inc
.include benches/channel_rig.inc

* Electrode load, RET held at VDD/2 through 100 Ohm
rload OUT RET 1k
rret  RET mid 100
vmid  mid 0 {vdd/2}

* Channel, triggered at 3 us
xrig OUT RET BUSY 0 channel_rig
+ code={code} high_range={high_range} t_phase={t_phase} t_gap={t_gap} t_dis={t_dis}

* Settings as nodes for the measurements below
vpcode  pcode  0 {code}
vpphase pphase 0 {t_phase}
vpgap   pgap   0 {t_gap}
vphr    phr    0 {high_range}

* Trapezoidal steps of up to 2 us, or T_PHASE/20 down to 50 ns. Steps under the
* bridge's 60 ns latency never let the logic run ahead of the analog time, and
* at T_PHASE = 10 steps of 1 us and 2 us did (design notes, section 40).
.tran 0.1u {3u + anodic_end_s(code, t_phase, t_gap) + 3u} 0 {max(50n, min(2u, t_phase*50n))}

.control
save v(out) v(ret) v(busy) v(xrig.xdut.sk_out) v(xrig.xdut.rm_out) v(pcode) v(pphase) v(pgap) v(phr)
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(out) v(ret) v(busy) v(xrig.xdut.sk_out) v(xrig.xdut.rm_out)
+ v(pcode) v(pphase) v(pgap) v(phr)
.endc
.end
