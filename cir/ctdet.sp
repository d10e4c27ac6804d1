.subckt ctdet VDDL VSS PD VOUT VREF NB PB G0 G1 G2 G3 DET

* power-down and trim inverters
xpdp pdb PD VDDL VDDL sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdn pdb PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xg0p g0b G0 VDDL VDDL sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xg0n g0b G0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xg1p g1b G1 VDDL VDDL sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xg1n g1b G1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xg2p g2b G2 VDDL VDDL sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xg2n g2b G2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xg3p g3b G3 VDDL VDDL sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xg3n g3b G3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* wake-up mask
* o and p are held idle for a few microseconds after PD falls, while nb and pb settle
xensrc en PB VDDL VDDL sg13_lv_pmos w=0.6u l=2u ng=4 as=0.1275p ad=0.1275p ps=2.45u pd=2.45u
xenrst en PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcen en VSS cap_cmim w=2.55u l=2.55u ; 6.5 um2: en crosses enb's threshold before BIAS_OK rises at every corner, 25.0 against 30.1 us after PD at ss, 0 C, 1.08 V
xenp enb en VDDL VDDL sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long, en ramps slowly
xenn enb en VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* input pair and tail
xtail tail NB tsw VSS sg13_lv_nmos w=0.9u l=8u ng=3 as=0.204p ad=0.204p ps=2.56u pd=2.56u ; three nmos units, 15 nA
xtsw tsw pdb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; xtail leaks with nb at 0 V
xina a VOUT tail VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinb b VREF tail VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* diode loads, pmos fingers of w=0.15u l=0.25u
xlda a a VDDL VDDL sg13_lv_pmos w=2.25u l=0.25u ng=15 as=0.408p ad=0.408p ps=7.84u pd=7.84u
xldb b b VDDL VDDL sg13_lv_pmos w=6.3u l=0.25u ng=42 as=1.0965p ad=1.0965p ps=21.07u pd=21.07u

* guard trim
* each bit moves 2^k fingers from the vout-side load to the vref-side load, and the guard is
* nVt ln of the vref to vout finger ratio, 42:30 at code 0 to 57:15 at code 15, about 2 mV a step
xf0 f0 f0 VDDL VDDL sg13_lv_pmos w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xf0a f0 G0 a VDDL sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xf0b f0 g0b b VDDL sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xf1 f1 f1 VDDL VDDL sg13_lv_pmos w=0.3u l=0.25u ng=2 as=0.0765p ad=0.0765p ps=1.47u pd=1.47u
xf1a f1 G1 a VDDL sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xf1b f1 g1b b VDDL sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xf2 f2 f2 VDDL VDDL sg13_lv_pmos w=0.6u l=0.25u ng=4 as=0.1275p ad=0.1275p ps=2.45u pd=2.45u
xf2a f2 G2 a VDDL sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xf2b f2 g2b b VDDL sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xf3 f3 f3 VDDL VDDL sg13_lv_pmos w=1.2u l=0.25u ng=8 as=0.2295p ad=0.2295p ps=4.41u pd=4.41u
xf3a f3 G3 a VDDL sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xf3b f3 g3b b VDDL sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* current comparison
xma2 c a VDDL VDDL sg13_lv_pmos w=1.8u l=0.25u ng=12 as=0.3315p ad=0.3315p ps=6.37u pd=6.37u
xmn3 c c VSS VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn4 o c VSS VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmb2 o b VDDL VDDL sg13_lv_pmos w=1.8u l=0.25u ng=12 as=0.3315p ad=0.3315p ps=6.37u pd=6.37u
xoclamp o enb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* gain stage and output
xmx p o VSS VSS sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; short, longer nmos are nearly native at ff_hot
xld3 p PB VDDL VDDL sg13_lv_pmos w=1.2u l=2u ng=8 as=0.2295p ad=0.2295p ps=4.41u pd=4.41u
xpclamp p en VDDL VDDL sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnp1 dn p VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnp2 DET PD dn VDDL sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnn1 DET p VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnn2 DET PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends ctdet
