* loop  V-to-I loop gain broken at the OTA output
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
* The series source sits on the M1 gate side, which is a high impedance, so
* T = -v(ota)/v(gate).
xvi      VDD VSS IREF vhold id high low ota gate vi_converter
vinject  gate   ota   dc 0 ac 1

* ----------------------------------------------------------------------------
* Range mirror load, current into the sink input
* ----------------------------------------------------------------------------
xmirror  VDD VSS id out sink_in hi hi_b high low low high high low range_mirror
vmid     mid_s  0     {vdd/2}
rout     mid_s  out   1k
xbias    VDD VSS IREF vbnc bias_gen
xout     VDD VSS vbnc sink_in out ret low high low high low high output_stage
rret     mid_s  ret   100

.ac dec 20 0.1 1g

.control
run
let loop_gain = -v(ota)/v(gate)
let gain_db = db(loop_gain)
let phase_deg = cph(loop_gain)*180/pi
meas ac dc_gain_db find gain_db at=0.1
* The first 0 dB crossing is the one taken. Above about 10 MHz the gate is no
* longer a high impedance against the OTA output, and this ratio rises again
* while a two-injection (Tian) measurement of the same loop keeps falling.
meas ac ugf_hz when gain_db=0
meas ac phase_ugf find phase_deg at=$&ugf_hz
let phase_margin_deg = 180 + phase_ugf
print dc_gain_db ugf_hz phase_margin_deg
.endc

.end
