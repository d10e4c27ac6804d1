.subckt hs_drv VIN VSS IN GLS GHS
* low-side gate sense
xsnsp lsoff GLS VIN VIN sg13_hv_pmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
* skewed 8:1 so it trips near the low-side threshold, 0.69 V at tt
xsnsn lsoff GLS VSS VSS sg13_hv_nmos w=8u l=0.45u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u

* on request, x low
xndp1 x IN VIN VIN sg13_hv_pmos w=1.5u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.8u pd=3.8u
xndp2 x lsoff VIN VIN sg13_hv_pmos w=1.5u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.8u pd=3.8u
xndn1 x IN nd VSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u
xndn2 nd lsoff VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u

* taper, fanout about 4.5
xt1p t1 x VIN VIN sg13_hv_pmos w=7u l=0.45u ng=1 as=2.8p ad=2.8p ps=14.8u pd=14.8u
xt1n t1 x VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u
xt2p t2 t1 VIN VIN sg13_hv_pmos w=40u l=0.45u ng=4 as=11.8p ad=7.6p ps=62.36u pd=41.52u
xt2n t2 t1 VSS VSS sg13_hv_nmos w=16u l=0.45u ng=2 as=6.4p ad=3.04p ps=33.6u pd=16.76u
xt3p t3 t2 VIN VIN sg13_hv_pmos w=200u l=0.45u ng=20 as=42.2p ad=38p ps=228.44u pd=207.6u
xt3n t3 t2 VSS VSS sg13_hv_nmos w=80u l=0.45u ng=8 as=19.4p ad=15.2p ps=103.88u pd=83.04u

* output stage on about 25 pF of gate
* the pull-up turns the high side off at peak current, so it is the larger
xoutp GHS t3 VIN VIN sg13_hv_pmos w=900u l=0.45u ng=90 as=175.2p ad=171p ps=955.04u pd=934.2u
xoutn GHS t3 VSS VSS sg13_hv_nmos w=320u l=0.45u ng=32 as=65p ad=60.8p ps=353u pd=332.16u
.ends
