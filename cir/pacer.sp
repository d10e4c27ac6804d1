.subckt pacer VDDL VSS RUN END

* run inversion
xrip idle RUN VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrin idle RUN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* timing ramp
* the resistor's own 0.37 pF to the substrate is larger than the mim and is part of the timing
xsw feed idle VDDL VDDL sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long to cut its leakage while idle, small against the resistor
xr feed ramp VSS rppd w=0.5u l=3900u b=0 m=1 ; 2.0 Mohm
xc ramp VSS cap_cmim w=12u l=12u
xrst ramp idle VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; narrow because its gate leakage leads the idle current at ff_hot

* threshold stage, tripping near 0.78 vddl
* the follower xfb holds lift about one nmos threshold below vddl and xtail pulls it down as the
* ramp rises, so xn1 turns on at a ramp level where the two nmos thresholds cancel.
* xfb's gate stays on vddl, so the stage has no hysteresis. With the gate on below, as a schmitt
* trigger, the stage snapped inside one 70 ns step of a converter run and the run stopped
xp1 below ramp VDDL VDDL sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn1 below ramp lift VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xtail lift ramp foot VSS sg13_lv_nmos w=0.15u l=32u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; starved, it carries the stage current over the upper half of the ramp
xfb VDDL VDDL lift VSS sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpre lift RUN VDDL VDDL sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; every run starts from the same lift
xfoot foot RUN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; blocks the long nmos while idle, as it leaks more than a short device
xbr below RUN VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* second inverter
* the weak thick-oxide pull-down trips it about 0.4 V under vddl, before below reaches lift,
* and has no gate leakage while idle. xn2r resets above within the short low of run
xp2 above below VDDL VDDL sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn2 above below VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
xn2r above idle VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* positive feedback from above, which pulls below past lift
* it acts only once above has left ground, where the converter benches' step governor ticks fine
xfbk below above foot VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* end gated by run, so it falls as soon as run does
xpa hold above VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpb hold RUN VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xna hold above stack VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnb stack RUN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output
xpo END hold VDDL VDDL sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xno END hold VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends pacer
