.subckt pacer VDDL VSS RUN END

* run inversion
xrip idle RUN VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrin idle RUN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* timing ramp
xsw feed idle VDDL VDDL sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long to cut its leakage while idle, small against the resistor
xr feed ramp VSS rppd w=0.5u l=2365u b=0 m=1 ; 1.2 Mohm, rc near 0.65 us
xc ramp VSS cap_cmim w=19u l=19u
xrst ramp idle VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; narrow because its gate leakage leads the idle current at ff_hot

* threshold near vddl minus one pmos threshold
* the weak nmos places the trip there, which moves down at the slow corner and up at the fast one against the rc spread
xp1 below ramp VDDL VDDL sg13_lv_pmos w=0.3u l=1.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn1 below ramp foot VSS sg13_lv_nmos w=0.15u l=16u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; starved to keep the crossing current small
xfoot foot RUN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; blocks the long nmos while idle, as it leaks more than a short device
xbr below RUN VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* second inverter
xp2 above below VDDL VDDL sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; limits the crossing current of this stage
xn2 above below VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* end gated by run, so it falls as soon as run does
xpa hold above VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpb hold RUN VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xna hold above stack VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnb stack RUN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output
xpo END hold VDDL VDDL sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xno END hold VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends pacer
