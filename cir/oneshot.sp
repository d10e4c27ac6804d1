.subckt oneshot VDDL VSS RUN C0 C1 C2 C3 C4 C5 END

* run inversion
xrip runb RUN VDDL VDDL sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xrin1 runb RUN rs VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; stacked, runb is high while idle
xrin2 rs RUN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* timing ramp, rppd charging resistor
xchs chg runb VDDL VDDL sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u ; long channel for leakage, 1 kohm is under 1% of the resistor
xrch chg ramp VSS rppd w=0.5u l=266u b=0 m=1 ; 137 kohm, a unit 1.8% short of 28 ns, which centres the error between ff_hot and ss at 70 C

* ramp reset
* the wide reset device is pulsed for about 10 ns after run falls, because its gate would
* tunnel 7 nA at ff_hot if held high while idle; a small thick-oxide device holds the ramp instead
xrhd ramp runb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xrst ramp rg VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u ; clears 13 pF well inside 5 ns
xrdr runb rd VSS rppd w=0.5u l=190u b=0 m=1
xcd rd VSS cap_cmim w=10u l=10u
xrdd rd RUN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u ; fast discharge, so a 10 ns pulse still ends with a full reset
xrgp1 rgm rd VDDL VDDL sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long channel, off while idle
xrgp2 rg RUN rgm VDDL sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrgn1 rg RUN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrgn2 rg rd VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* capacitor array, top plates on the ramp
xcb ramp bot cap_cmim w=5.2u l=5.2u ; a seventh of a unit, the switch junctions, ramp parasitics and comparator delay make up the rest of the +1
xc0 ramp b0 cap_cmim w=11.55u l=11.55u
xc1 ramp b1 cap_cmim w=11.55u l=23.1u
xc2 ramp b2 cap_cmim w=23.1u l=23.1u
xc3 ramp b3 cap_cmim w=23.1u l=46.2u
xc4 ramp b4 cap_cmim w=46.2u l=46.2u
xc5 ramp b5 cap_cmim w=46.2u l=92.4u

* bottom-plate switches, widths follow the weights so every branch has the same time constant
* the code pins drive the gates directly; thick oxide, so a selected switch draws no tunnelling current while idle
xsb bot VDDL VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xs0 b0 C0 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xs1 b1 C1 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xs2 b2 C2 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 as=3.2p ad=1.6p ps=17.6u pd=8.8u
xs3 b3 C3 VSS VSS sg13_hv_nmos w=16u l=0.45u ng=4 as=4.8p ad=3.2p ps=26.4u pd=17.6u
xs4 b4 C4 VSS VSS sg13_hv_nmos w=32u l=0.45u ng=8 as=8p ad=6.4p ps=44u pd=35.2u
xs5 b5 C5 VSS VSS sg13_hv_nmos w=64u l=0.45u ng=16 as=14.4p ad=12.8p ps=79.2u pd=70.4u

* threshold divider, 0.3 of vddl
* rsil and rhigh in series on top cancel their temperature coefficients, and the rppd bottom
* moves the ratio against the rc product over the res and cap corners
xrtop1 VDDL tmid VSS rsil w=0.5u l=690u b=0 m=1
xrtop2 tmid vth VSS rhigh w=2u l=16.7u b=0 m=1
xrbot vth dsw VSS rppd w=2u l=69u b=0 m=1
xdsw dsw RUN VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=12p ad=8p ps=62.4u pd=41.6u

* comparator bias from a gated resistor
xbd pb pb VDDL VDDL sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrb pb bsw VSS rppd w=1u l=120u b=0 m=1
xbsw bsw RUN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xbof pb RUN VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* first stage, pmos pair for a threshold near 0.35 V
xtl tail pb VDDL VDDL sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xi1 d1 ramp tail VDDL sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xi2 o1 vth tail VDDL sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm1 d1 d1 VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2 o1 d1 VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xo1c o1 runb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* second stage, held high while run is low
xcs o2 o1 csf VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcsf csf RUN VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 as=3.2p ad=1.6p ps=17.6u pd=8.8u ; footer, the long lv device leaks 16 nA at ff_hot alone
xld o2 pb VDDL VDDL sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xo2p o2 RUN VDDL VDDL sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output
xenp END o2 VDDL VDDL sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long channel for leakage while END is low
xenn END o2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends oneshot
