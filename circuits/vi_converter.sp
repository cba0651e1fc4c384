* ----------------------------------------------------------------------------
* vi_converter.sp  hold voltage to current converter
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Two-stage Miller OTA
* ----------------------------------------------------------------------------
* The input pair has its bulk on VDD on purpose. The body effect lifts the
* common source by about 0.7 V, so the pair stays saturated with both inputs
* at 0 V above NMOS loads that sit near 0.65 V.
.subckt vi_ota VDD VSS IREF inp inm out en_b mirror

* sources from the 3u/10u IREF diode
xtail  tail   IREF   VDD  VDD sg13_hv_pmos w=12u l=10u ng=2 as=6p ad=3p  ps=26u pd=13u ; x4, 1.0 uA
xsrc2  out    IREF   VDD  VDD sg13_hv_pmos w=18u l=10u ng=2 as=9p ad=4.5p ps=38u pd=19u ; x6, 1.5 uA

* input pair
xinm   mirror inm    tail VDD sg13_hv_pmos w=20u l=2u ng=2 as=10p ad=5p  ps=42u pd=21u ; weak inversion for gm, area for offset
xinp   first  inp    tail VDD sg13_hv_pmos w=20u l=2u ng=2 as=10p ad=5p  ps=42u pd=21u

* first-stage load
xload1 mirror mirror VSS  VSS sg13_hv_nmos w=8u  l=8u       as=4p  ad=4p  ps=17u pd=17u ; 64 um2 halves the loads' share of the offset
xload2 first  mirror VSS  VSS sg13_hv_nmos w=8u  l=8u       as=4p  ad=4p  ps=17u pd=17u

* second stage
xgain2 out    first  VSS  VSS sg13_hv_nmos w=24u l=8u ng=2 as=12p ad=6p  ps=50u pd=25u ; 3x load density, no systematic offset

* standing offset
* While en is low the OTA input is held at VSS and the loop stays closed. The
* switched sink pulls the first-stage output, so the OTA settles with about
* 1.3 mV across its inputs and M1 carries about 13 to 18 nA with its gate at
* its working level. At SETTLE the sink opens and M1 moves from there to the
* code's current, where a gate starting at VSS would be slewed by gm x Vhold
* alone, about 9 nA at code 1.
xkeep  keep   mirror VSS  VSS sg13_hv_nmos w=0.5u l=14u    as=0.25p ad=0.25p ps=2u pd=2u ; about 18 nA, 1/28 of xload1
xksw   first  en_b   keep VSS sg13_hv_nmos w=0.3u l=0.45u  as=0.15p ad=0.15p ps=1.6u pd=1.6u

* compensation
xrz    first  zero   VSS      rppd w=1u l=200u b=0                                      ; 51 kOhm, zero into the left half plane
xcc    zero   out             cap_cmim w=26u l=26u                                      ; 1.0 pF, 1.1 MHz loop crossover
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
xota   VDD VSS IREF vhold fb ota en_b nbias vi_ota
xfol   VSS IREF gate fb id vi_follower

* disable bleed
* A part whose OTA offset is below -1.3 mV keeps M1 off while disabled. A few
* nanoamperes from the OTA's load mirror then keep the range mirror and the
* sink diode biased, so only the gate has to come up at SETTLE.
xbleed bleed  nbias  VSS  VSS sg13_hv_nmos w=0.3u l=30u  as=0.15p ad=0.15p ps=1.6u pd=1.6u ; 1/100 of xload1, about 3 nA at tt
xbsw   id     en_b   bleed VSS sg13_hv_nmos w=0.3u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; off when enabled, pA against the 6.7 nA LSB
xcw4   bleed  VSS    cparasitic c=2f
.ends vi_converter
