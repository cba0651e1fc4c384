* ----------------------------------------------------------------------------
* level_shifter.sp  VDDL to VDD switch driver with forced safe state
* ----------------------------------------------------------------------------
.subckt level_shifter VDD VDDL VSS in force out out_b

* Input inverter on VDDL
xpi inb in VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; 2x nmos for equal edges
xni inb in VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; minimum

* Cross-coupled latch
* The pull-downs see only 1.08 V of gate drive at ss, so they are made about 20 times
* stronger than the long latch PMOS.
xn1 n1 in  VSS VSS sg13_hv_nmos w=2u l=0.45u as=1p ad=1p ps=5u pd=5u               ; 1.08 V drive must beat xp1
xn2 n2 inb VSS VSS sg13_hv_nmos w=2u l=0.45u as=1p ad=1p ps=5u pd=5u               ; matches xn1
xp1 n1 n2 VDD VDD sg13_hv_pmos w=0.5u l=1.5u as=0.25p ad=0.25p ps=2u pd=2u         ; weak, long
xp2 n2 n1 VDD VDD sg13_hv_pmos w=0.5u l=1.5u as=0.25p ad=0.25p ps=2u pd=2u         ; matches xp1

* Safe-state force
xnf n2 force VSS VSS sg13_hv_nmos w=2u l=0.45u as=1p ad=1p ps=5u pd=5u             ; beats xp2 at 0.5 V of VDD

* Output inverters, one from each latch node so both polarities switch together
xpo out n1 VDD VDD sg13_hv_pmos w=3u l=0.45u as=1.5p ad=1.5p ps=7u pd=7u           ; drives switch gates up to ~1 pF
xno out n1 VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.75p ad=0.75p ps=4u pd=4u
xpb out_b n2 VDD VDD sg13_hv_pmos w=3u l=0.45u as=1.5p ad=1.5p ps=7u pd=7u         ; as xpo
xnb out_b n2 VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.75p ad=0.75p ps=4u pd=4u

* Wire loads
xcw1 n1  VSS cparasitic c=2f
xcw2 n2  VSS cparasitic c=2f
xcw3 out VSS cparasitic c=10f
xcw4 out_b VSS cparasitic c=10f

.ends level_shifter
