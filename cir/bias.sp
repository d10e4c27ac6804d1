.subckt bias VDDL VSS PD NB PB BIASOK

* power-down inverter
xpdp pdb PD VDDL VDDL sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdn pdb PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* beta multiplier core
xcore VDDL VSS NB NB PB pdb bias_core

* power-down clamps
xnbpd NB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpbpd PB pdb VDDL VDDL sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* start-up
* the kick is cut once the pmos mirror lifts y, and xcy keeps y low through a 10 us supply ramp
xyup y PB VDDL VDDL sg13_lv_pmos w=2.4u l=2u ng=4 as=0.51p ad=0.51p ps=4.7u pd=4.7u
xcy y VSS cap_cmim w=5.8u l=5.8u
xyrst y PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xken kick PD VDDL VDDL sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkick NB y kick VDDL sg13_lv_pmos w=0.15u l=30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; about 0.2 uA into xm1 while y is low

* ready timer
* t ramps on four pmos units once y is high, so biasok follows the core current by about 8 us
xyip ybar y VDDL VDDL sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xyin ybar y VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xtsrc t PB VDDL VDDL sg13_lv_pmos w=0.6u l=2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xtrst1 t ybar VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xtrst2 t PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xct t VSS cap_cmim w=2.9u l=2.9u

* schmitt trigger and output
xsp1 sa t VDDL VDDL sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsp2 s t sa VDDL sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsp3 sa s VSS VDDL sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsn1 s t sb VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsn2 sb t VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsn3 sb s VDDL VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xop BIASOK s VDDL VDDL sg13_lv_pmos w=0.6u l=0.3u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; l=0.3u for leakage
xon BIASOK s VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends bias
