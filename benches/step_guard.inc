* ----------------------------------------------------------------------------
* step_guard.inc  time points around the sequencer's state changes
* ----------------------------------------------------------------------------
* Each source posts a time point every 50 ns from three clocks before a state
* change to five after it, so no analog step there is longer than the logic
* bridge's 60 ns latency, and the bridge never has to cut a step back. Away
* from them the step limit of the deck stands. The changes are counted in
* clocks from the third clock edge after the trigger, where WAKE or RESET
* starts (one clock early or late is inside the window). wakes = 0 marks a
* cycle that starts awake.

* Window of one state change at time t
.func guard_at(t, k) {t - 3/15e6 + k*50n}

.subckt guard_window VSS t=0
vpoints points VSS pwl(
+ {guard_at(t, 0)} 0 {guard_at(t, 1)} 0 {guard_at(t, 2)} 0 {guard_at(t, 3)} 0
+ {guard_at(t, 4)} 0 {guard_at(t, 5)} 0 {guard_at(t, 6)} 0 {guard_at(t, 7)} 0
+ {guard_at(t, 8)} 0 {guard_at(t, 9)} 0 {guard_at(t, 10)} 0 {guard_at(t, 11)} 0)
.ends guard_window

* State changes of one cycle
* code2 and anodic_clocks are the lengths of LOAD2 and ANODIC in clocks.
* anodic = 0 marks a cycle with no anodic phase, which runs no SPACE, LOAD2 or
* ANODIC.
.subckt step_guard VSS t_trig=3u wakes=1 code=1023 code2=1023 t_phase=100 t_gap=50 anodic_clocks=1500 t_dis=1
+ anodic=1
.param clock = {1/15e6}
.param t_wake = {t_trig + 3*clock}
.param t_reset = {t_wake + wakes*wake_us*1u}
.param t_load1 = {t_reset + 15*clock}
.param t_load2 = {t_load1 + (code + anodic)*clock}
.param t_settle = {t_load2 + anodic*code2*clock}
.param t_cathodic = {t_settle + 225*clock}
.param t_gap_start = {t_cathodic + (15*t_phase + 1)*clock}
.param t_anodic = {t_gap_start + (15*max(t_gap, 5) - 1)*clock}
.param t_discharge = {t_anodic + anodic*(anodic_clocks + 1)*clock}
.param t_idle = {t_discharge + max(15*t_dis, 1)*clock}
xwake      VSS guard_window t={t_wake}
xreset     VSS guard_window t={t_reset}
xload1     VSS guard_window t={t_load1}
xspace     VSS guard_window t={t_load2 - clock}
xload2     VSS guard_window t={t_load2}
xsettle    VSS guard_window t={t_settle}
xcathodic  VSS guard_window t={t_cathodic}
xgap       VSS guard_window t={t_gap_start}
xanodic    VSS guard_window t={t_anodic}
xdischarge VSS guard_window t={t_discharge}
xidle      VSS guard_window t={t_idle}
.ends step_guard
