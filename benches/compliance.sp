* compliance: OUT swept in each phase at full scale, high range
.param code=1023 high_range=1 t_phase=100 t_gap=50 t_dis=20
.options method=trap reltol=1e-3 klu
.include circuits/stim_analog.sp
.include circuits/stim_channel.sp
.include benches/cycle_timing.inc
.include benches/setting_pins.inc
.include benches/channel_rig.inc

* OUT swept from VSS to VDD in each phase through 10 Ohm, at VDD/2 elsewhere
* The plateau of each phase starts 5 us after its nominal edge.
.param t_cat={3u + wake_us*1u + cathodic_s(code)}
.param t_ano={t_cat + t_phase*1u + t_gap*1u}
vsweep drive 0 pwl(0 {vdd/2}
+ {t_cat+2u} {vdd/2} {t_cat+4u} 0 {t_cat+5u} 0 {t_cat+90u} {vdd} {t_cat+92u} {vdd/2}
+ {t_ano+2u} {vdd/2} {t_ano+4u} 0 {t_ano+5u} 0 {t_ano+90u} {vdd} {t_ano+92u} {vdd/2})
rdrive drive OUT 10
rret  RET mid 100
vmid  mid 0 {vdd/2}

* Channel, triggered at 3 us
xrig OUT RET BUSY 0 channel_rig
+ code={code} high_range={high_range} t_phase={t_phase} t_gap={t_gap} t_dis={t_dis}

* Settings as nodes for the measurements below
vpcat pcat 0 {t_cat}
vpano pano 0 {t_ano}
vpmid pmid 0 {vdd/2}

* Trapezoidal steps of up to 1 us (design notes, section 40).
.tran 0.1u {t_ano + t_phase*1u + 5u} 0 1u

.control
save v(out) v(drive) v(pcat) v(pano) v(pmid)
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(out) v(drive) v(pcat) v(pano) v(pmid)
.endc
.end
