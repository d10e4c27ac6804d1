.subckt pswitch VIN VSS LX GHS GLS
* 0.55 ohm at tt in 10 um fingers, l 0.4 um is the model's pmos minimum
xp LX GHS VIN VIN sg13_hv_pmos w=14000u l=0.4u ng=1400 as=2664.2p ad=2660p ps=14552.8u pd=14532u
* 0.37 ohm at tt, off leakage is drain perimeter and barely depends on l
xn LX GLS VSS VSS sg13_hv_nmos w=6200u l=0.45u ng=620 as=1182.2p ad=1178p ps=6456.44u pd=6435.6u

* wire estimates
cwire_lx LX VSS 1p
cwire_ghs GHS VIN 0.5p
cwire_gls GLS VSS 0.5p
.ends
