.subckt ls_drv VIN VSS IN GHS GLS
* high-side gate sense
* skewed so it trips near the high-side threshold, vin - 0.72 V at tt
xsnsp hsoffb GHS VIN VIN sg13_hv_pmos w=8u l=0.45u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u
xsnsn hsoffb GHS VSS VSS sg13_hv_nmos w=0.4u l=0.6u ng=1 as=0.16p ad=0.16p ps=1.6u pd=1.6u
xsbp hsoff hsoffb VIN VIN sg13_hv_pmos w=1.5u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.8u pd=3.8u
xsbn hsoff hsoffb VSS VSS sg13_hv_nmos w=0.7u l=0.45u ng=1 as=0.28p ad=0.28p ps=2.2u pd=2.2u

* on request, y low
xndp1 y IN VIN VIN sg13_hv_pmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xndp2 y hsoff VIN VIN sg13_hv_pmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xndn1 y IN nd VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xndn2 nd hsoff VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u

* taper
xt1p t1 y VIN VIN sg13_hv_pmos w=12u l=0.45u ng=1 as=4.8p ad=4.8p ps=24.8u pd=24.8u
xt1n t1 y VSS VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
xt2p t2 t1 VIN VIN sg13_hv_pmos w=70u l=0.45u ng=6 as=18.2p ad=13.3p ps=96.4533u pd=72.28u
xt2n t2 t1 VSS VSS sg13_hv_nmos w=36u l=0.45u ng=4 as=10.62p ad=6.84p ps=56.36u pd=37.52u

* output stage on about 14 pF of gate
* the pull-down ends the low side on the zero-current decision, so it is sized for speed
xoutp GLS t2 VIN VIN sg13_hv_pmos w=260u l=0.45u ng=26 as=53.6p ad=49.4p ps=290.72u pd=269.88u
xoutn GLS t2 VSS VSS sg13_hv_nmos w=200u l=0.45u ng=20 as=42.2p ad=38p ps=228.44u pd=207.6u
.ends
