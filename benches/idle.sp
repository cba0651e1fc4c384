* idle: channel power between pulses, gate-level sequencer clocked at 15 MHz
.param code=1023 high_range=1 t_phase=100 t_gap=50 t_dis=20 lp=0
* Trapezoidal integration and a tenfold gmin, because the gate-level run stopped
* with 'timestep too small' at quiet nodes near the reset release (design notes,
* section 22).
.options method=trap reltol=1e-3 klu gmin=1e-11
.nodeset v(xana.xmon.det)=0 v(xana.force)=0
.include circuits/stim_analog.sp
.include benches/setting_pins.inc
.include build/sequencer_cells.sp

* Supplies and reference
vdd  VDD  0 {vdd}
vddl VDDL 0 {vdd_logic}
iref IREF 0 250n

* Electrode load
rload OUT RET 1k
rret  RET mid 100
vmid  mid 0 {vdd/2}

* Clock and reset through real sources
* KLU, and the supply monitor's state as a starting guess, find the operating point
* of the gate-level netlist, where Sparse 1.3 fails.
* The clock is an analog source here, because the logic's own supply current is the point.
vclk  clk_s 0 pulse(0 {vdd_logic} 0 2n 2n 31.33n 66.667n)
rclk  clk_s clk 100
vrst  rst_s 0 pwl(0 0 1u 0 1.005u {vdd_logic})
rrst  rst_s RST_N 1k
rtrig TRIG 0 1k

* Low-power idle
* Under reset the sequencer drives pd and cs_run low, so with lp set the
* analog side would start awake and need about 50 us to drift to its
* low-power levels. OR gates hold the channel's pd and cs_run high from the
* operating point to 2.5 us, after the sequencer has raised its own (about
* 1.9 us), so the analog side starts from the DC point of low-power idle.
* Power is averaged over the fourth microsecond, after the reset release has
* settled, with lp set or not.
vlp     lp_s     0 {lp*vdd_logic}
rlp     lp_s     LP 1k
vpdhold pdhold_s 0 pwl(0 {lp*vdd_logic} 2.5u {lp*vdd_logic} 2.505u 0)
rpdhold pdhold_s pdhold 1k
xpdhold pd_channel pd pdhold VDDL 0 sg13g2_or2_1
xcshold cs_run_channel cs_run pdhold VDDL 0 sg13g2_or2_1

* Static settings
xpins 0 RANGE
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ T_PHASE7 T_PHASE6 T_PHASE5 T_PHASE4 T_PHASE3 T_PHASE2 T_PHASE1 T_PHASE0
+ T_GAP7 T_GAP6 T_GAP5 T_GAP4 T_GAP3 T_GAP2 T_GAP1 T_GAP0
+ T_DIS7 T_DIS6 T_DIS5 T_DIS4 T_DIS3 T_DIS2 T_DIS1 T_DIS0
+ ASYM CODE_A9 CODE_A8 CODE_A7 CODE_A6 CODE_A5 CODE_A4 CODE_A3 CODE_A2 CODE_A1 CODE_A0
+ T_ANODIC7 T_ANODIC6 T_ANODIC5 T_ANODIC4 T_ANODIC3 T_ANODIC2 T_ANODIC1 T_ANODIC0
+ TRIM_HIGH5 TRIM_HIGH4 TRIM_HIGH3 TRIM_HIGH2 TRIM_HIGH1 TRIM_HIGH0
+ TRIM_LOW5 TRIM_LOW4 TRIM_LOW3 TRIM_LOW2 TRIM_LOW1 TRIM_LOW0
+ setting_pins
+ code={code} high_range={high_range} t_phase={t_phase} t_gap={t_gap} t_dis={t_dis}

* Gate-level sequencer on VDDL
xseq VDDL 0 clk RST_N TRIG LP
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 RANGE
+ T_PHASE0 T_PHASE1 T_PHASE2 T_PHASE3 T_PHASE4 T_PHASE5 T_PHASE6 T_PHASE7
+ T_GAP0 T_GAP1 T_GAP2 T_GAP3 T_GAP4 T_GAP5 T_GAP6 T_GAP7
+ T_DIS0 T_DIS1 T_DIS2 T_DIS3 T_DIS4 T_DIS5 T_DIS6 T_DIS7
+ ASYM CODE_A0 CODE_A1 CODE_A2 CODE_A3 CODE_A4 CODE_A5 CODE_A6 CODE_A7 CODE_A8 CODE_A9
+ T_ANODIC0 T_ANODIC1 T_ANODIC2 T_ANODIC3 T_ANODIC4 T_ANODIC5 T_ANODIC6 T_ANODIC7
+ TRIM_LOW0 TRIM_LOW1 TRIM_LOW2 TRIM_LOW3 TRIM_LOW4 TRIM_LOW5
+ TRIM_HIGH0 TRIM_HIGH1 TRIM_HIGH2 TRIM_HIGH3 TRIM_HIGH4 TRIM_HIGH5
+ BUSY chg1 chg2 cs_run rel1 rel2 reli sel1 sel2 en hi rm_away rm_out rm_dump sk_out sk_run dis_off pd
+ sequencer_cells

* Analog channel
xana VDD VDDL 0 IREF OUT RET
+ chg1 chg2 cs_run_channel rel1 rel2 reli sel1 sel2 en hi rm_away rm_out rm_dump sk_out sk_run dis_off pd_channel stim_analog

* Supplies as nodes for the measurement
vpvdd  pvdd  0 {vdd}
vpvddl pvddl 0 {vdd_logic}
vplp   plp   0 {lp}

.tran 5n 4u

.control
save vdd#branch vddl#branch v(pvdd) v(pvddl) v(plp) v(out) v(ret) v(pd)
run
let p_analog = -v(pvdd)*vdd#branch
let p_logic = -v(pvddl)*vddl#branch
meas tran pa avg p_analog from=3u to=4u
meas tran pl avg p_logic from=3u to=4u
meas tran pd_level avg v(pd) from=3u to=4u
let power_uw = 1e6*(pa + pl)
let analog_uw = 1e6*pa
let logic_uw = 1e6*pl
let pd_expected = v(plp)[0]*v(pvddl)[0]
if abs(pd_level - pd_expected) < 0.1*v(pvddl)[0]
  echo "power_uw = $&power_uw"
  echo "analog_uw = $&analog_uw"
  echo "logic_uw = $&logic_uw"
else
  echo "idle: the power-down line sits at $&pd_level V, not at $&pd_expected V"
end
.endc
.end
