.subckt oneshot VDDL VSS RUN C0 C1 C2 C3 C4 C5 END

* run inversion
xrip runb RUN VDDL VDDL sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xrin runb RUN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* timing ramp, rppd charging resistor
xchs chg runb VDDL VDDL sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrch chg ramp VSS rppd w=0.5u l=271u b=0 m=1 ; 140 kohm, rc of one unit is 28 ns
xrst ramp runb VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u ; clears 13 pF well inside 5 ns

* capacitor array, top plates on the ramp
xcb ramp bot cap_cmim w=6.6u l=6.6u ; a third of a unit, the ramp parasitics and the comparator delay make up the rest of the +1
xc0 ramp b0 cap_cmim w=11.55u l=11.55u
xc1 ramp b1 cap_cmim w=11.55u l=23.1u
xc2 ramp b2 cap_cmim w=23.1u l=23.1u
xc3 ramp b3 cap_cmim w=23.1u l=46.2u
xc4 ramp b4 cap_cmim w=46.2u l=46.2u
xc5 ramp b5 cap_cmim w=46.2u l=92.4u

* bottom-plate switches, widths follow the weights so every branch has the same time constant
xsb bot VDDL VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xs0 b0 g0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xs1 b1 g1 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xs2 b2 g2 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.408p ps=6.16u pd=3.08u
xs3 b3 g3 VSS VSS sg13_lv_nmos w=4.8u l=0.13u ng=4 as=1.224p ad=0.816p ps=9.24u pd=6.16u
xs4 b4 g4 VSS VSS sg13_lv_nmos w=9.6u l=0.13u ng=8 as=2.04p ad=1.632p ps=15.4u pd=12.32u
xs5 b5 g5 VSS VSS sg13_lv_nmos w=19.2u l=0.13u ng=16 as=3.672p ad=3.264p ps=27.72u pd=24.64u

* switch gates, one nand a bit, low only for an unselected bit while run is high
xci0p cb0 C0 VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xci0n cb0 C0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xg0p1 g0 RUN VDDL VDDL sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg0p2 g0 cb0 VDDL VDDL sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg0n1 g0 RUN gs0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xg0n2 gs0 cb0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

xci1p cb1 C1 VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xci1n cb1 C1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xg1p1 g1 RUN VDDL VDDL sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg1p2 g1 cb1 VDDL VDDL sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg1n1 g1 RUN gs1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xg1n2 gs1 cb1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

xci2p cb2 C2 VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xci2n cb2 C2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xg2p1 g2 RUN VDDL VDDL sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg2p2 g2 cb2 VDDL VDDL sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg2n1 g2 RUN gs2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xg2n2 gs2 cb2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

xci3p cb3 C3 VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xci3n cb3 C3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xg3p1 g3 RUN VDDL VDDL sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg3p2 g3 cb3 VDDL VDDL sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg3n1 g3 RUN gs3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xg3n2 gs3 cb3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

xci4p cb4 C4 VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xci4n cb4 C4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xg4p1 g4 RUN VDDL VDDL sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xg4p2 g4 cb4 VDDL VDDL sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xg4n1 g4 RUN gs4 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xg4n2 gs4 cb4 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

xci5p cb5 C5 VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xci5n cb5 C5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xg5p1 g5 RUN VDDL VDDL sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xg5p2 g5 cb5 VDDL VDDL sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xg5n1 g5 RUN gs5 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xg5n2 gs5 cb5 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* threshold divider, 0.3 of vddl
* rsil and rhigh in series on top cancel their temperature coefficients, and the rppd bottom
* moves the ratio against the rc product over the res and cap corners
xrtop1 VDDL tmid VSS rsil w=0.5u l=690u b=0 m=1
xrtop2 tmid vth VSS rhigh w=2u l=16.7u b=0 m=1
xrbot vth dsw VSS rppd w=2u l=69u b=0 m=1
xdsw dsw RUN VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4 as=2.55p ad=1.7p ps=17.04u pd=11.36u

* comparator bias from a gated resistor
xbd pb pb VDDL VDDL sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrb pb bsw VSS rppd w=1u l=120u b=0 m=1
xbsw bsw RUN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbof pb RUN VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* first stage, pmos pair for a threshold near 0.35 V
xtl tail pb VDDL VDDL sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xi1 d1 ramp tail VDDL sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xi2 o1 vth tail VDDL sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm1 d1 d1 VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2 o1 d1 VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xo1c o1 runb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* second stage, held high while run is low
xcs o2 o1 VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xld o2 pb VDDL VDDL sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xo2p o2 RUN VDDL VDDL sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output
xenp END o2 VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xenn END o2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends oneshot
