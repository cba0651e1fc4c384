* vtoi.sp  I1 from held voltages on C1, through the select switch
.param high_range = 1
.param points     = 1
.param t_clock    = 66.667n
.param t_point    = 30u
.param t_preset   = 1.5u
.param t_settle   = 3u
.param t_read     = {t_settle + 15u}
.param t_off      = {t_settle + 25u}

* One select a point
* In each period of t_point the OTA input is released at t_settle and C1 is
* selected a clock later, until t_off. With from_idle, the V-to-I is also
* enabled at t_settle and all return to their idle levels at t_off, as in
* SETTLE. The mirror runs into the sink diode throughout, as it does whenever
* its lines are low. Otherwise the V-to-I stays enabled from the first
* t_settle, and each point starts from the OTA input reset, as the anodic
* select does. The edges that the sequencer moves together are 100 ps apart
* here, four times the minimum break at a 0.5 us step, because coincident
* edges of the periodic sources stopped a run at its minimum step (design
* notes, section 21).
.param from_idle = 1
.param t_each    = {t_point}
.param t_idle    = {from_idle > 0.5 ? t_settle : t_never}
.param t_idle_to = {from_idle > 0.5 ? t_off : 2*t_never}
.param t_enabled = {from_idle > 0.5 ? t_never : t_settle}
.param rel1_on = 0
.param reli_each_on    = {t_settle}           reli_each_off    = {t_off}
.param sel1_each_on    = {t_settle + t_clock} sel1_each_off    = {t_off + 0.5n}
.param en_each_on      = {t_idle + 0.1n}      en_each_off      = {t_idle_to + 0.1n}
.param dis_off_each_on = {t_idle + 0.2n}      dis_off_each_off = {t_idle_to + 0.2n}
.param en_on      = {t_enabled + 0.1n}
.param dis_off_on = {t_enabled + 0.2n}
.param hi_on = {high_range > 0.5 ? 0 : t_never}

* C1 preset
* The switch sets C1 from vpreset for t_preset at the start of each point and
* then opens, so C1 holds with its own leakage until the select. vpreset, one
* level a point, is written by the bench and moves while the switch is open.
* Each point pairs I1 with C1 just before the select, because leakage and the
* select's charge move C1 from its preset level.
spreset    preset    xcore.c1 preset_on 0 preset_switch
vpreset_on preset_on 0 pulse(1 0 {t_preset} 1n 1n {t_point - t_preset - 2n} {t_point})
.model preset_switch sw(vt=0.5 vh=0.2 ron=1k roff=1e15)

* Trapezoidal steps of up to 0.2 us, and the run ends 50 ns after the last
* window it measures. Runs from idle stopped at their minimum step after a
* point was disabled, under gear and under the trapezoidal rule (design
* notes, sections 35 and 40).
.options method=trap reltol=1e-4 klu
.save i(vm_id) v(xcore.c1)
.tran 0.1u {(points - 1)*t_point + t_off - 50n} 0 0.2u
.end
