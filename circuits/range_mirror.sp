* ----------------------------------------------------------------------------
* range_mirror.sp  x7 / x70 PMOS range mirror with steering
* ----------------------------------------------------------------------------

.subckt range_mirror VDD VSS id out sink_in hi hi_b rm_away rm_away_b rm_out rm_out_b
+ rm_dump rm_dump_b en_b pd pd_b

* ---- cascode bias ---------------------------------------------------------
* One fixed bias serves the input cascode and every output cascode. It is
* kept off the diode node and decoupled, because the steering node swings
* about 2 V at the anodic edge and couples in through the cascode overlap.
* Charge on the diode node would come back 70 times larger at the output.
xbp1   vb1       vb1       top       VDD       sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u  $ two stacked diodes put vcasp about 1.7 V below VDD
xbp2   vcasp     vcasp     vb1       VDD       sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u  $ and track the PMOS threshold
xbn    vcasp     vcasp     VSS       VSS       sg13_hv_nmos w=0.5u l=60u as=0.25p ad=0.25p ps=2u pd=2u  $ long L holds the branch near 0.5 uA
xcb    vcasp     VDD       cap_cmim w=60u l=60u  $ about 5 pF, over 20 times the cascode overlap

* ---- power-down -----------------------------------------------------------
* In low-power idle the branch is cut from VDD and vcasp is held at VSS, so
* every cascode stays fully on and the diode node keeps the bleed's bias.
xoff   top       pd        VDD       VDD       sg13_hv_pmos w=2u l=0.45u as=1p ad=1p ps=5u pd=5u  $ a few mV at 0.5 uA
xhold  vcasp     pd        VSS       VSS       sg13_hv_nmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u  $ holds vcasp at VSS, pA when off

* ---- input side -----------------------------------------------------------
xmd    dd        id        VDD       VDD       sg13_hv_pmos w=5u l=2u as=2.5p ad=2.5p ps=11u pd=11u  $ unit: L for matching, W/L 2.5 for headroom at 8.4 uA
xci    id        vcasp     dd        VDD       sg13_hv_pmos w=4u l=0.45u as=2p ad=2p ps=9u pd=9u  $ cascode unit, short L for low VGS

* ---- x7 units, always on ---------------------------------------------------
xml    d7        id        VDD       VDD       sg13_hv_pmos w=35u l=2u ng=7 as=17.5p ad=17.5p ps=77u pd=77u  $ seven units as one device, whose mismatch is the group's
xc7    m         vcasp     d7        VDD       sg13_hv_pmos w=28u l=0.45u ng=3 as=9.52p ad=5.32p ps=57.36u pd=28.76u  $ 7 cascode units, same density as xci

* ---- x63 units, high range -------------------------------------------------
xmh    d63       id        VDD       VDD       sg13_hv_pmos w=315u l=2u ng=63 as=157.5p ad=157.5p ps=693u pd=693u  $ 63 units as one device, whose mismatch is the group's
xc63   m         g63       d63       VDD       sg13_hv_pmos w=252u l=0.45u ng=26 as=54.2p ad=47.9p ps=299.2u pd=256.6u  $ 63 cascode units, same density as xci

* ---- high range select -----------------------------------------------------
* The x63 gates stay on the diode node in both ranges, so a range change or
* the start of a cycle never shares their charge with it. In the low range the
* group's cascode is off and its drains sit at VDD, so it carries no current.
xhp    g63       hi_b      vcasp     VDD       sg13_hv_pmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u  $ static switches, minimum size
xhu    g63       hi        VDD       VDD       sg13_hv_pmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
xhd    d63       hi        VDD       VDD       sg13_hv_pmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u  $ gives d63 a DC level while the group is off

* ---- steering -------------------------------------------------------------
* m always has exactly one closed path, and every swap is made on one clock
* edge, so m never floats. A few nanoseconds of overlap only split the current.
* The sink diode is the path of the reset and safe states (every line low), so
* the sink input carries the standing current of the disabled converter and
* is already biased when a cycle starts.
xson   m         rm_out    out       VSS       sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  $ NMOS half helps at low OUT
xsop   m         rm_out_b  out       VDD       sg13_hv_pmos w=160u l=0.45u ng=16 as=36.4p ad=30.4p ps=203.6u pd=163u  $ about 30 mV drop at 585 uA
xssn   m         rm_away_b sink_in   VSS       sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xssp   m         rm_away   sink_in   VDD       sg13_hv_pmos w=160u l=0.45u ng=16 as=36.4p ad=30.4p ps=203.6u pd=163u
xsdn   m         rm_dump   dump      VSS       sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  $ carries the low currents, where the dump sits near 1 V
xsdp   m         rm_dump_b dump      VDD       sg13_hv_pmos w=80u l=0.45u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u  $ carries full scale near 2 V, where the NMOS half has little drive at ss

* ---- dump -----------------------------------------------------------------
* Two stacked diodes carry the dumped current, so the dump sits near OUT's
* level before the anodic edge and draws nothing when the mirror is off.
xdd1   dump      dump      dmid      VSS       sg13_hv_nmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u  $ 1.9 V at 477 uA tt, 2.0 V at ss, leaving the cascodes 0.9 V
xdd2   dmid      dmid      VSS       VSS       sg13_hv_nmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u  $ same as xdd1

* ---- bleed ----------------------------------------------------------------
* One more unit keeps the stack biased while the mirror runs elsewhere. The
* unbiased stack would sag through a 100 us phase, and the end edge of a phase
* would then meet another dump level than its start edge. While the V-to-I is
* off the unit runs to VSS. Left open, its drain crept up to VDD on the
* unit's subthreshold current, and runs stopped there (design notes, section 48).
xmb    db        id        VDD       VDD       sg13_hv_pmos w=5u l=2u as=2.5p ad=2.5p ps=11u pd=11u  $ same unit as xmd
xbs    dump      en_b      db        VDD       sg13_hv_pmos w=2u l=0.45u as=1p ad=1p ps=5u pd=5u  $ bleed switch, on with en
xbc    db        en_b      VSS       VSS       sg13_hv_nmos w=0.3u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ takes the unit while the switch is off, minimum size

* ---- wire loads -----------------------------------------------------------
xwid   id        VSS       cparasitic c=5f
xwvcasp vcasp     VSS       cparasitic c=5f
xwtop  top       VSS       cparasitic c=2f
xwdd   dd        VSS       cparasitic c=5f
xwd7   d7        VSS       cparasitic c=5f
xwd63  d63       VSS       cparasitic c=5f
xwg63  g63       VSS       cparasitic c=5f
xwm    m         VSS       cparasitic c=5f
xwdump dump      VSS       cparasitic c=5f
xwdmid dmid      VSS       cparasitic c=2f
xwdb   db        VSS       cparasitic c=2f

.ends range_mirror
