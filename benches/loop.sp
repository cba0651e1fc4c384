* loop  V-to-I loop gain by voltage and current injection at the M1 gate
.param code=1023 high_range=1
.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies and static control levels
* ----------------------------------------------------------------------------
vsupply  VDD    0     {vdd}
vground  VSS    0     0
vlow     low_s  0     0
rlow     low_s  low   100
vhigh    high_s 0     {vdd}
rhigh    high_s high  100
vrange   hi_s   0     {high_range*vdd}
rrange   hi_s   hi    100
vrange_b hib_s  0     {(1-high_range)*vdd}
rrange_b hib_s  hi_b  100

* ----------------------------------------------------------------------------
* Reference and bias from the charging core
* ----------------------------------------------------------------------------
iref     IREF   VSS   250n
xcore    VDD VSS IREF vh_unused low high low high low high low high low high low high low high low high
+        ctdac_core

* ----------------------------------------------------------------------------
* Held voltage
* ----------------------------------------------------------------------------
vcode    code_s 0     {code*0.66667e-3}
rcode    code_s vhold 10k

* ----------------------------------------------------------------------------
* Loop under test
* ----------------------------------------------------------------------------
* The probe sits between the OTA output (driver) and M1's gate (load). One run
* drives the series source, the other the shunt current, and the two ratios are
* combined, so the result holds whatever the two impedances are.
xvi      VDD VSS IREF vhold id high low ota gate low high vi_converter
vinject  gate   ota   dc 0 ac 1
iinject  0      ota   dc 0 ac 0

* ----------------------------------------------------------------------------
* Range mirror load, current into the sink input
* ----------------------------------------------------------------------------
xmirror  VDD VSS id out sink_in hi hi_b high low low high high low low low high range_mirror
vmid     mid_s  0     {vdd/2}
rout     mid_s  out   1k
xbias    VDD VSS IREF vbnc low high bias_gen
xout     VDD VSS vbnc sink_in out ret low high low high low high high output_stage
rret     mid_s  ret   100

.ac dec 40 0.1 1g

.control
save v(ota) v(gate) i(vinject)

* voltage injection
run
let voltage_ratio = -v(ota)/v(gate)

* current injection
* The series source is shorted now. Of the 1 A injected at the OTA output,
* -i(vinject) flows on into M1's gate and the rest into the OTA, and the ratio
* is the OTA's share against the gate's.
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
run
let current_ratio = -(i(vinject) + 1)/i(vinject)

* The two ratios combine as T = (Tv*Ti - 1)/(Tv + Ti + 2), after Middlebrook,
* "Measurement of loop gain in feedback systems".
let tv = ac1.voltage_ratio
let loop_gain = (tv*current_ratio - 1)/(tv + current_ratio + 2)
let gain_db = db(loop_gain)
let phase_deg = cph(loop_gain)*180/pi
meas ac dc_gain_db find gain_db at=0.1
meas ac ugf_hz when gain_db=0
meas ac phase_ugf find phase_deg at=$&ugf_hz
let crossover_hz = ugf_hz
let phase_margin_deg = 180 + phase_ugf
print dc_gain_db crossover_hz phase_margin_deg
.endc

.end
