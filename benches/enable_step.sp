* enable_step  V-to-I enabled through its level shifter, sink on OUT
.param code=1023 high_range=1
.param t_enable=2u t_stop=42u
.options method=gear reltol=1e-4 klu
.include circuits/stim_analog.sp

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
vdd   vdd_s  0    {vdd}
vddl  vddl_s 0    {vdd_logic}
rvdd  vdd_s  VDD  1
rvddl vddl_s VDDL 1
cvdd  VDD    0    1n
cvddl VDDL   0    1n
iref  IREF   0    250n

* ----------------------------------------------------------------------------
* Electrode load, RET held at VDD/2 through 100 Ohm
* ----------------------------------------------------------------------------
rload OUT RET 1k
rret  RET mid 100
vmid  mid 0   {vdd/2}

* ----------------------------------------------------------------------------
* Control lines
* ----------------------------------------------------------------------------
* As at the start of SETTLE: the OTA input is released and the range set with
* en, C1 is selected one clock later, the mirror runs into the sink diode and
* the sink is on OUT. Every line reaches the channel through a kit buffer on
* VDDL and its own level shifter.
vlow   low_s  0 0
vhigh  high_s 0 {vdd_logic}
vrange hi_s   0 pwl(0 0 {t_enable} 0 {t_enable+5n} {high_range*vdd_logic})
venable en_p  0 pwl(0 0 {t_enable} 0 {t_enable+5n} {vdd_logic})
vselect sel_p 0 pwl(0 0 {t_enable+66.7n} 0 {t_enable+71.7n} {vdd_logic})
rlow   low_s  low  1k
rhigh  high_s high 1k
rrange hi_s   hi_l 1k
ren_p  en_p   en_l 1k
rsel_p sel_p  sel_l 1k

xbuf_chg1     chg1     low  VDDL 0 sg13g2_buf_1
xbuf_chg2     chg2     low  VDDL 0 sg13g2_buf_1
xbuf_cs_run   cs_run   low  VDDL 0 sg13g2_buf_1
xbuf_rel1     rel1     high VDDL 0 sg13g2_buf_1
xbuf_rel2     rel2     low  VDDL 0 sg13g2_buf_1
xbuf_reli     reli     en_l VDDL 0 sg13g2_buf_1
xbuf_sel1     sel1     sel_l VDDL 0 sg13g2_buf_1
xbuf_sel2     sel2     low  VDDL 0 sg13g2_buf_1
xbuf_en       en       en_l VDDL 0 sg13g2_buf_1
xbuf_hi       hi       hi_l VDDL 0 sg13g2_buf_1
xbuf_rm_away  rm_away  low  VDDL 0 sg13g2_buf_1
xbuf_rm_out   rm_out   low  VDDL 0 sg13g2_buf_1
xbuf_rm_dump  rm_dump  low  VDDL 0 sg13g2_buf_1
xbuf_sk_out   sk_out   high VDDL 0 sg13g2_buf_1
xbuf_sk_run   sk_run   high VDDL 0 sg13g2_buf_1
xbuf_dis_off  dis_off  high VDDL 0 sg13g2_buf_1
xbuf_pd       pd       low  VDDL 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------------
xana VDD VDDL 0 IREF OUT RET
+ chg1 chg2 cs_run rel1 rel2 reli sel1 sel2 en hi rm_away rm_out rm_dump sk_out sk_run dis_off pd stim_analog

* Held charge
* C1 holds the code's voltage, as LOAD1 leaves it. A held node has no DC path,
* so a 1 GOhm bench source gives it one. Its time constant of 25 ms leaves the
* charge unchanged over the run, where an .ic would leave the operating point
* without a solution.
vcharge charge_s 0 {code*0.66667e-3}
rcharge charge_s xana.xcore.c1 1g

* Settings as nodes for the measurements below
vpen  pen  0 {t_enable}
vphr  phr  0 {high_range}
vpend pend 0 {t_stop}

.tran 10n {t_stop} 0 0.1u

.control
save v(out) v(ret) v(pen) v(phr) v(pend) v(xana.xvi.fb) v(xana.vhold) v(xana.vi_gate)
run
let t_en = v(pen)[0]
let t_end = v(pend)[0]
let lsb = 6.82e-6*(7 + 63*v(phr)[0])/1023
let iout = (v(ret) - v(out))/1000

* standing current before en
* The output current over seven, the ratio of the x7 group that alone runs
* while disabled, so it holds M1's current and the disable bleed.
let t_standing = t_en - 1u
meas tran standing_a avg iout from=$&t_standing to=$&t_en
let standing_na = standing_a*1e9/7

* final value and overshoot
* The peak window contains the final window, so the peak can never fall below
* the final average and the overshoot is never negative by construction.
let t_final = t_end - 5u
meas tran final_a avg iout from=$&t_final to=$&t_end
meas tran peak_a max iout from=$&t_en to=$&t_end
let overshoot_pct = 100*(peak_a - final_a)/final_a

* loop error
* M1's source less the held voltage over the last 5 us, which is the part's
* OTA offset once the loop has settled.
let loop_error = v(xana.xvi.fb) - v(xana.vhold)
meas tran offset_v avg loop_error from=$&t_final to=$&t_end
let offset_mv = offset_v*1e3

* settling to 0.5 LSB
* The figure is printed only when the last 5 us stay inside the band and M1's
* gate stands still there. A part that starts with M1 off slews its gate up
* from VSS for tens of microseconds with the output flat at the bleed's copy,
* which the band alone would read as settled at once. A gate still falling
* over a current under 0.5 LSB can take at most that current away, so such a
* part, whose offset holds M1 off at this code, has settled too. A run whose
* current never leaves the band after en has settled at en.
let band = 0.5*lsb + 0*iout
let error_a = abs(iout - final_a)
meas tran tail_error max error_a from=$&t_final to=$&t_end
meas tran step_error max error_a from=$&t_en to=$&t_end
meas tran gate_high max v(xana.vi_gate) from=$&t_final to=$&t_end
meas tran gate_low min v(xana.vi_gate) from=$&t_final to=$&t_end
meas tran gate_start find v(xana.vi_gate) at=$&t_final
let gate = v(xana.vi_gate)
let gate_end = gate[length(gate) - 1]
let settle_us = 0
if step_error >= 0.5*lsb
  meas tran t_settle when error_a=band fall=last
  let settle_us = (t_settle - t_en)*1e6
end
let final_ua = final_a*1e6
let gate_drift_mv = (gate_high - gate_low)*1e3
let gate_rise_mv = (gate_end - gate_start)*1e3
let moving = 0
if gate_drift_mv >= 1
  let moving = 1
  if gate_rise_mv < 0
    if abs(final_a) < 0.5*lsb
      let moving = 0
    end
  end
end
print final_ua overshoot_pct standing_na offset_mv gate_drift_mv gate_rise_mv
if tail_error >= 0.5*lsb
  echo "enable_step: current still outside 0.5 LSB in the last 5 us"
else
  if moving > 0
    echo "enable_step: M1's gate still moving in the last 5 us"
  else
    print settle_us
  end
end
.endc

.end
