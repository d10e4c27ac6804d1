* nbg is the gate of xm2, a port of its own so that the loop bench can open the loop there
.subckt bias_core VDDL VSS NB NBG PB PDB
xm1 NB NB VSS VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; nmos unit, 4.3 nA here, about 5 nA at a mirror output
xm2 PB NBG rs VSS sg13_lv_nmos w=2.4u l=8u ng=8 as=0.459p ad=0.459p ps=5.76u pd=5.76u ; eight units, vt*ln(8) across xr1
xm3 PB PB VDDL VDDL sg13_lv_pmos w=2.4u l=2u ng=4 as=0.51p ad=0.51p ps=4.7u pd=4.7u ; sixteen pmos units of w=0.15u l=2u, 0.27 nA each
xm4 NB PB VDDL VDDL sg13_lv_pmos w=2.4u l=2u ng=4 as=0.51p ad=0.51p ps=4.7u pd=4.7u
xr1 rs rb VSS rhigh w=0.5u l=300u b=15 m=1 ; about 15.6 Mohm
xrsw rb PDB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; blocks the leakage of xm2 in power-down
xcnb NB VSS cap_cmim w=14u l=14u ; loop pole
.ends bias_core
