.subckt zcd VDDL VIN VSS LX GLS EN ZCD

* lx sampling switch and clamp
xsw LX GLS vs VSS sg13_hv_nmos w=20u l=0.45u ng=2 as=8p ad=4p ps=41.6u pd=20.8u ; about 120 ohm, the m1 current through it is part of the designed offset
xcl vs clamp VSS VSS sg13_hv_nmos w=160u l=0.45u ng=16 as=36p ad=32p ps=223.2u pd=198.4u ; wins against the switch while lx is still at -0.7 V, thick oxide because it is on while idle

* low-side gate sensing; the pull-up draws 1 uA only while gls is high
xgd gn GLS VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xgu gn VSS VDDL VDDL sg13_lv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgip glson gn VDDL VDDL sg13_lv_pmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; longer channel for leakage while gls is low
xgin glson gn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* sample enable = en and gls sensed
xsap1 sab EN VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsap2 sab glson VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsan2 sab glson sas VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; en at the bottom, as glson falling last kicked sas below vss
xsan1 sas EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* clamp release about 4 ns later, so the low side has pulled lx up from -0.7 V; the clamp returns at once
xrlp rlin sab VDDL VDDL sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrln rlin sab VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcrl rlin VSS cap_cmim w=6u l=6u
xclp clamp rlin VDDL VDDL sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcln clamp rlin VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u ; thick oxide, off while idle

* blanking, about 30 ns after sampling starts so the bias has settled; resets at once
* a longer blank outlasts the low-side phase of a half pulse in wake
xbdp bdin sab VDDL VDDL sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long channel for leakage while idle
xbdn bdin sab VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrbd bdin bd VSS rppd w=0.5u l=270u b=0 m=1
xcbd bd VSS cap_cmim w=14u l=14u
xbdr bd sab VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u ; thick oxide, on while idle
xrdp1 rdb bd VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrdn1 rdb bd VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bias from a resistor gated by en, about 12 uA in the diode and 6 uA a branch
xbd pb pb VDDL VDDL sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; a quarter of the gate area, so pb settles within a half pulse
xrb pb bsw VSS rppd w=1u l=96u b=0 m=1
xbsw bsw EN VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 as=3.2p ad=1.6p ps=17.6u pd=8.8u ; thick oxide, leaks nothing while en is low
xbof pb EN VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* common-gate comparator, m2 sets the gate at vss, m1 sees vs
xp1 d1 pb VDDL VDDL sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp2 g pb VDDL VDDL sg13_lv_pmos w=4u l=8.55u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 6.4% less current than xp1 sets the early trip, centred between ss_cold and ff_hot
xm1 d1 g vs VSS sg13_lv_nmos w=30u l=4u ng=3 as=6.8p ad=6.8p ps=41.36u pd=41.36u ; 120 um2 a device for 0.5 mV pair sigma
xm2 g g VSS VSS sg13_lv_nmos w=30u l=4u ng=3 as=6.8p ad=6.8p ps=41.36u pd=41.36u

* gate kick from en rising until the clamp release, lifts g from 0 in a few ns
* held until ready, it left g about 0.1 V high at ss_cold and m2 took some 60 ns to pull it back, so half pulses tripped late
xenp enb EN VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xenn enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xk kk rlin VDDL VDDL sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xks g enb kk VDDL sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; next to g, so kk sits at vddl while idle instead of floating

* second stage
xcs o2 d1 VSS VSS sg13_lv_nmos w=3.7u l=4u ng=1 as=1.258p ad=1.258p ps=8.08u pd=8.08u ; same current density as m2, so it trips at d1 = g
xp3 o2 pb VDDL VDDL sg13_lv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xo2h o2 clamp VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds o2 with the clamp, it undershot to -0.15 V when en fell
xcip comp o2 VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcin comp o2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output, zcd = comp and ready and en
xop1 zb comp VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xop2 zb ready VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xop3 zb EN VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xon1 zb comp zs1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xon2 zs1 ready zs2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xon3 zs2 EN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xrdp2 ready rdb VDDL VDDL sg13_lv_pmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; longer channel for leakage while idle
xrdn2 ready rdb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xzp ZCD zb VDDL VDDL sg13_lv_pmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; longer channel for leakage while idle
xzn ZCD zb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends zcd
