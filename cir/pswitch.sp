.subckt pswitch VIN VSS LX GHS GLS
* 1.15 ohm at tt in 10 um fingers, l 0.4 um is the model's pmos minimum
* its off current is channel leakage in proportion to w, 10.9 nA at 70 C with VIN 2.5 V and
* LX at VOUT, the VIN share of idle and power-down; 14 mm for 0.55 ohm drew twice that
xp LX GHS VIN VIN sg13_hv_pmos w=7000u l=0.4u ng=700 as=1333p ad=1330p ps=7286.6u pd=7266u
* 0.37 ohm at tt, off leakage is drain perimeter and barely depends on l
xn LX GLS VSS VSS sg13_hv_nmos w=6200u l=0.45u ng=620 as=1182.2p ad=1178p ps=6456.44u pd=6435.6u

* wire estimates
cwire_lx LX VSS 1p
cwire_ghs GHS VIN 0.5p
cwire_gls GLS VSS 0.5p
.ends
