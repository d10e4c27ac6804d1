.subckt lvshift VDDL VIN VSS IN OUT
* input inverter
xinvp inb IN VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvn inb IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pull-downs, wide because their gates see only vddl, 1.08 V at ss
xpdset a IN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xpdrst b inb VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u

* cross-coupled loads, long so the pull-downs win at ff with vin 2.5 V
xlda a b VIN VIN sg13_hv_pmos w=1u l=0.9u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xldb b a VIN VIN sg13_hv_pmos w=1u l=0.9u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* supply-loss reset
* the stack pulls a up whenever vddl is low, so out falls and a vin that rises first finds the latch off
* it fights xpdset only while the switch is on, tens of nA at vin 2.5 V and pA at tt
xrstp1 a VDDL r1 VIN sg13_hv_pmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
xrstp2 r1 VDDL r2 VIN sg13_hv_pmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
xrstp3 r2 VDDL VIN VIN sg13_hv_pmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
xrstn b a VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u

* output buffer, taken from b so that the off edge is the fast pull-down
xbf1p bb b VIN VIN sg13_hv_pmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xbf1n bb b VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xbf2p OUT bb VIN VIN sg13_hv_pmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xbf2n OUT bb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
.ends
