* ----------------------------------------------------------------------------
* vi_converter.sp  hold voltage to current converter
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Two-stage Miller OTA
* ----------------------------------------------------------------------------
* The input pair has its bulk on VDD on purpose. The body effect lifts the
* common source by about 0.7 V, so the pair stays saturated with both inputs
* at 0 V above NMOS loads that sit near 0.65 V.
.subckt vi_ota VDD VSS IREF inp inm out en en_b pd

* sources from the 3u/10u IREF diode
xtail  tdrain IREF   VDD  VDD sg13_hv_pmos w=12u l=10u ng=2 as=6p ad=3p  ps=26u pd=13u ; x4, 1.0 uA
xsrc2  sdrain IREF   ssrc VDD sg13_hv_pmos w=18u l=10u ng=2 as=9p ad=4.5p ps=38u pd=19u ; x6, 1.5 uA

* input pair
xinm   mirror inm    tail VDD sg13_hv_pmos w=20u l=2u ng=2 as=10p ad=5p  ps=42u pd=21u ; weak inversion for gm, area for offset
xinp   first  inp    tail VDD sg13_hv_pmos w=20u l=2u ng=2 as=10p ad=5p  ps=42u pd=21u

* first-stage load
xload1 mirror mirror VSS  VSS sg13_hv_nmos w=8u  l=8u       as=4p  ad=4p  ps=17u pd=17u ; 64 um2 halves the loads' share of the offset
xload2 first  mirror VSS  VSS sg13_hv_nmos w=8u  l=8u       as=4p  ad=4p  ps=17u pd=17u

* second stage
xgain2 gdrain first  VSS  VSS sg13_hv_nmos w=24u l=8u ng=2 as=12p ad=6p  ps=50u pd=25u ; 3x load density, no systematic offset

* compensation
xrz    first  zero   VSS      rppd w=1u l=200u b=0                                      ; 51 kOhm, zero into the left half plane
xcc    zero   out             cap_cmim w=26u l=26u                                      ; 1.0 pF, 1.1 MHz loop crossover

* disabled output
* While en is low the output stage lets go of the output, so M1's gate stays
* on the replica outside, and the first-stage output is tied to the load
* diode, where it sits in the closed loop. At SETTLE the loop then starts
* from a balanced first stage and a gate at its working level, whatever the
* OTA's offset. xsrc2 is steered to VSS, not cut, because a cut at its source
* lifted IREF by 45 mV at every enable.
xsout  sdrain en     out  VSS sg13_hv_nmos w=0.6u l=0.45u  as=0.3p ad=0.3p ps=2.2u pd=2.2u ; narrow, keeps its junction off the output, 12 mV at ss full scale
xsdump sdrain en_b   VSS  VSS sg13_hv_nmos w=0.3u l=0.45u  as=0.15p ad=0.15p ps=1.6u pd=1.6u ; dumps 1.5 uA with volts to spare
xgout  gdrain en     out  VSS sg13_hv_nmos w=0.6u l=0.45u  as=0.3p ad=0.3p ps=2.2u pd=2.2u ; as xsout, at the drain so xgain2 keeps its gm
xfirst first  en_b   mirror VSS sg13_hv_nmos w=0.3u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; carries only the pair's imbalance, least load on first

* power-down
* Each source is cut in its own branch, because IREF also biases the
* reference diode outside the channel. The tail is cut at its drain and xsrc2
* at its source, so the charge each throws onto IREF at release has the
* opposite sign. With both cut at the drain IREF fell 52 mV at release, and
* the run stopped there at ff. The load diode is held at VSS, and xfirst takes
* the first-stage output and xgain2's gate with it.
xtcut  tdrain pd     tail VDD sg13_hv_pmos w=4u  l=0.45u   as=2p  ad=2p  ps=9u  pd=9u   ; 4 mV at 1 uA
xscut  ssrc   pd     VDD  VDD sg13_hv_pmos w=4u  l=0.45u   as=2p  ad=2p  ps=9u  pd=9u   ; 2 mV at 1.5 uA
xmcl   mirror pd     VSS  VSS sg13_hv_nmos w=0.3u l=0.45u  as=0.15p ad=0.15p ps=1.6u pd=1.6u ; clamps a node with no current, minimum size

* wire loads
xcw1   tdrain VSS    cparasitic c=2f
xcw2   sdrain VSS    cparasitic c=2f
xcw3   gdrain VSS    cparasitic c=2f
xcw4   ssrc   VSS    cparasitic c=2f
.ends vi_ota

* ----------------------------------------------------------------------------
* M1 and Rf
* ----------------------------------------------------------------------------
.subckt vi_follower VSS IREF gate fb id
* M1 alone took up to 3 V across its drain at ff, and its impact-ionization
* current to the substrate, which Rf never sees, bowed the transfer by
* 0.6 LSB near 0.15 V. The cascode shares the drop, so neither device sees
* more than about 2 V.
xcas   id     IREF   drain VSS sg13_hv_nmos w=20u l=1u ng=2 as=10p ad=5p  ps=42u pd=21u  ; gate one PMOS VSG below VDD, M1 keeps 0.3 V at ss full scale
xm1    drain  gate   fb   VSS sg13_hv_nmos w=40u l=1u ng=4 as=15p ad=10p ps=63u pd=42u ; wide for gm at 107 nA and a low VDSAT
xrf    fb     VSS    VSS      rppd w=1u l=389u b=0                                      ; 100 kOhm at tt

* wire loads
xcw1   gate   VSS    cparasitic c=5f
xcw2   fb     VSS    cparasitic c=5f
xcw3   id     VSS    cparasitic c=5f
xcw5   drain  VSS    cparasitic c=2f
.ends vi_follower

* ----------------------------------------------------------------------------
* Converter
* ----------------------------------------------------------------------------
.subckt vi_converter VDD VSS IREF vhold id en en_b ota gate pd pd_b
* ota and gate are one net in the channel. They are separate ports so that the
* loop bench can break the loop between the OTA output and M1's gate.
xota   VDD VSS IREF vhold fb ota en en_b pd vi_ota
xfol   VSS IREF gate fb id vi_follower

* M1 replica
* A copy of IREF runs into three of M1's four fingers, and M1 with its gate on
* that diode carries about 1.6 times the copy, more than the width ratio
* because its drain sits higher. The diode stays on through the low-power
* idle and feeds the bleed below.
xrsrc  rdiode IREF   VDD  VDD sg13_hv_pmos w=0.3u l=40u  as=0.15p ad=0.15p ps=1.6u pd=1.6u ; about 8 nA, 1/40 of the IREF diode and more from the narrow channel
xrdio  rdiode rdiode VSS  VSS sg13_hv_nmos w=30u l=1u ng=3 as=10p ad=10p ps=42u pd=42u ; M1's finger, so the two track over corners

* standing current
* While en is low the OTA's output stage lets go and M1's gate sits on the
* replica, so M1 carries about 13 nA, and the range mirror's x7 group and the
* sink diode seven times as much, set by IREF and not by the OTA's offset. An
* offset built into the OTA would have to clear four sigma of its random
* offset, about 5.4 mV, and code 1 would then start from code 9. In the
* low-power idle the gate is held at VSS instead.
xhen   gate   en_b   hold VSS sg13_hv_nmos w=0.3u l=0.45u  as=0.15p ad=0.15p ps=1.6u pd=1.6u ; minimum size, under 1 mV onto the gate at en
xhpd   hold   pd_b   rdiode VSS sg13_hv_nmos w=0.3u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; as xhen
xgcl   gate   pd     VSS  VSS sg13_hv_nmos w=0.3u l=0.45u  as=0.15p ad=0.15p ps=1.6u pd=1.6u ; minimum size, pA against the OTA's output when off

* disable bleed
* A few nanoamperes from the replica keep the range mirror and the sink diode
* biased while M1 is off in the low-power idle, so WAKE restores only the
* OTA's bias and M1's gate.
xbleed bleed  rdiode VSS  VSS sg13_hv_nmos w=7.5u l=1u  as=3.75p ad=3.75p ps=16u pd=16u ; a quarter of the replica, about 3 nA
xbsw   id     en_b   bleed VSS sg13_hv_nmos w=0.3u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; off when enabled, pA against the 6.7 nA LSB

* wire loads
xcw4   bleed  VSS    cparasitic c=2f
xcw6   rdiode VSS    cparasitic c=5f
xcw7   hold   VSS    cparasitic c=2f
.ends vi_converter
