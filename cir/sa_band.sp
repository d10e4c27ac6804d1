.subckt sa_band VDDL VSS CLK VOUT VREF CMP DONE fingers=75

* input pair of 1/1 um fingers, 28 on vref and the instance's count on vout
* fingers sets the threshold: 75 for the full one, 33 for the half one
xin1 pv VOUT tail VSS sg13_lv_nmos w={fingers*1u} l=1u ng={fingers} as={(floor(fingers/2)+1)*0.34p} ad={ceil(fingers/2)*0.34p} ps={(floor(fingers/2)+1)*2.68u} pd={ceil(fingers/2)*2.68u}
xin2 pr VREF tail VSS sg13_lv_nmos w=28u l=1u ng=28 as=5.1p ad=4.76p ps=40.2u pd=37.52u
xtail tail CLK VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* the threshold follows the current ratio only if both sides carry the same drain capacitance,
* so an off short device repeats the extra fingers' drains on pr
xdum pr VSS tail VSS sg13_lv_nmos w={(fingers-28)*1u} l=0.13u ng={fingers-28} as={(floor((fingers-28)/2)+1)*0.34p} ad={ceil((fingers-28)/2)*0.34p} ps={(floor((fingers-28)/2)+1)*2.68u} pd={ceil((fingers-28)/2)*2.68u}

* kickback compensation: the clock edge lifts vref by about what the pair's channel then draws from it
xkick CLK VREF cap_cmim w=1.35u l=1.35u

* regenerative latch
xln1 outv outr pv VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xln2 outr outv pr VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlp1 outv outr VDDL VDDL sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlp2 outr outv VDDL VDDL sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* precharge
xpc1 outv CLK VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpc2 outr CLK VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpc3 pv CLK VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpc4 pr CLK VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output inverters give the latch equal loads whatever the sr state
xvp nv outv VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xvn nv outv VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrp nr outr VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrn nr outr VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* nor sr latch, nr high sets cmp
xqbp1 qbs nr VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xqbp2 qb q qbs VDDL sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xqbn1 qb nr VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqbn2 qb q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqp1 qs nv VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xqp2 q qb qs VDDL sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xqn1 q nv VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqn2 q qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* cmp buffer
xcp CMP qb VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcn CMP qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* done waits for the second latch node, so cmp is settled one stage earlier
xdp1 dm nr VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdp2 dm q VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdp3 doneb nv dm VDDL sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdp4 doneb qb dm VDDL sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdn1 doneb nr ds1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdn2 ds1 q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdn3 doneb nv ds2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdn4 ds2 qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xop DONE doneb VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xon DONE doneb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends sa_band
