.subckt apg VDDL VSS PD BIASOK CLK DET DVS CMP DONE OSEND ZCD PACEEND
+ CMPCLK HSON LSON OSRUN ZCDEN PACERUN WAKE RSTB VDDSW
+ CODERAW5 CODERAW4 CODERAW3 CODERAW2 CODERAW1 CODERAW0 MODERAW1 MODERAW0
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 READY MODE1 MODE0
+ CMPF DONEF CMPH DONEH CMPCLKB FULL HALF

* power-down header, always-on side
* the header opens only once no pulse is in flight, so a pulse that PD interrupts
* still ends through the zero-current comparator
xoff pdoff busy PD VDDL VSS sg13g2_nor2b_1
xhdr VDDSW pdoff VDDL VDDL sg13_lv_pmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u
* switched rail decoupling for the cells' switching current
xcsw VDDSW VSS cap_cmim w=30u l=30u

* pulse outputs are also held from PD falling until BIAS_OK
xhold1 wakehold BIASOK PD VDDL VSS sg13g2_nor2_1
xhold2 pulsehold pdoff wakehold VDDL VSS sg13g2_or2_1

* output clamps, hold every gated net low while the header is open
xcl1 CMPCLK pulsehold VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcl2 HSON pulsehold VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcl3 LSON pulsehold VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcl4 OSRUN pulsehold VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcl5 ZCDEN pulsehold VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcl6 busy pdoff VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcl7 CODE5 pdoff VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcl8 CODE4 pdoff VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcl9 CODE3 pdoff VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcl10 CODE2 pdoff VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcl11 CODE1 pdoff VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcl12 CODE0 pdoff VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcl13 READY pdoff VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcl14 MODE1 pdoff VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcl15 MODE0 pdoff VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcl16 RSTB pdoff VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcl17 PACERUN pulsehold VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcl18 WAKE pdoff VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcl19 CMPCLKB pulsehold VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* resets
* logic reset waits for BIAS_OK, so the gated cells wake from a known state;
* the pulse latches are not reset by PD itself, only at wake
xrst1 rstbi PD BIASOK VDDSW VSS sg13g2_nor2b_1
xrst2 RSTB rstbi VDDSW VSS sg13g2_buf_1
xrst3 reset rstbi VDDSW VSS sg13g2_inv_1
xrst4 rstbd rstbi VDDSW VSS sg13g2_dlygate4sd1_1
xrst5 pulsereset BIASOK PD VDDSW VSS sg13g2_nor2_1

* controller and status outputs
xbo1 CODE5 CODERAW5 VDDSW VSS sg13g2_buf_1
xbo2 CODE4 CODERAW4 VDDSW VSS sg13g2_buf_1
xbo3 CODE3 CODERAW3 VDDSW VSS sg13g2_buf_1
xbo4 CODE2 CODERAW2 VDDSW VSS sg13g2_buf_1
xbo5 CODE1 CODERAW1 VDDSW VSS sg13g2_buf_1
xbo6 CODE0 CODERAW0 VDDSW VSS sg13g2_buf_1
xbo7 READY wakelatchn VDDSW VSS sg13g2_buf_1
xbo8 MODE1 MODERAW1 VDDSW VSS sg13g2_buf_1
xbo9 MODE0 MODERAW0 VDDSW VSS sg13g2_buf_1

* wake latch, set through reset, cleared by the first decision that fires no pulse
xw1 wakeclear CMP donedelayed VDDSW VSS sg13g2_nor2b_1
xw2 wakelatch wakelatchn wakeclear VDDSW VSS sg13g2_nor2_1
xw3 wakelatchn wakelatch reset VDDSW VSS sg13g2_nor2_1
xw4 WAKE wakelatch VDDSW VSS sg13g2_buf_1

* arm latch
* set-dominant and transparent: it follows its holds, and a decision that fires
* no pulse while none holds it finds it clear
xh1 detdvs DET DVS VDDSW VSS sg13g2_or2_1
xh2 request PD detdvs VDDSW VSS sg13g2_nor2b_1
xh3 hold wakelatch request VDDSW VSS sg13g2_or2_1
xh4 arm hold rstbd VDDSW VSS sg13g2_and2_1

* arm as the comparison found it
* the latch holds from the comparison's start to the end of its decision, so the
* wake latch clearing on that decision, or a late detector edge, cannot cut the
* pacing start short
xa1 deciding compare donedelayed VDDSW VSS sg13g2_or2_1
xa2 armed arm deciding rstbd VDDSW VSS sg13g2_dllrq_1

* comparison requests
* each request is a level held until the comparison starts, never an edge pulse,
* so no runt clock can reach the comparator
* the pacer's END is the exception, taken on its rising edge so that an END slow
* to fall cannot start a second comparison
xq1 requestclear compare reset VDDSW VSS sg13g2_or2_1
xq2 pulseend pulseendn requestclear VDDSW VSS sg13g2_nor2_1
xq3 pulseendn pulseend ZCD VDDSW VSS sg13g2_nor2_1
xq4 paceendreq paceendreqn PACEEND high clockrb VDDSW VSS sg13g2_dfrbp_1
xq5 high VDDSW VSS sg13g2_tiehi
xq6 armidle arm idle VDDSW VSS sg13g2_and2_1
xq7 start pulseend paceendreq clockreq armidle VDDSW VSS sg13g2_or4_1

* clock select
* a CLK32K edge is taken only when the path went idle before it, so edges inside a burst are
* dropped. A mutual-exclusion latch orders the edge against the idle level, each side low
* while it holds the grant, and the request flop samples the grant about 1 ns after the edge,
* once a near tie has resolved
* idle comes from a two-input NOR rather than a NOR4, whose slow rise moved the latch's
* decision 38 ps past idle's mid-swing
xi1 engaged compare busy VDDSW VSS sg13g2_or2_1
xi4 holding DONE pace VDDSW VSS sg13g2_or2_1
xi5 idle engaged holding VDDSW VSS sg13g2_nor2_2
xm1 clockside CLK idleside VDDSW VSS sg13g2_nand2_1
xm2 idleside idle clockside VDDSW VSS sg13g2_nand2_1
xm3 idlegrant idleside clockside VDDSW VSS sg13g2_nor2b_1
xm4 clockdelay1 CLK VDDSW VSS sg13g2_dlygate4sd3_1
xm5 clockdelay2 clockdelay1 VDDSW VSS sg13g2_dlygate4sd3_1
xm6 clocklate clockdelay2 VDDSW VSS sg13g2_dlygate4sd3_1
xi2 clockreq clockreqn clocklate idlegrant clockrb VDDSW VSS sg13g2_dfrbp_1
xi3 clockrb requestclear VDDSW VSS sg13g2_inv_1

* comparator clock, set by a request, cleared by the decision
* while DVS is high the band comparators are clocked with it, and the comparison ends only
* once they have decided too, because their decisions choose the pulse's code
xd1 donedelayed DONE VDDSW VSS sg13g2_dlygate4sd1_1
xk1 compareclear decided reset VDDSW VSS sg13g2_or2_1
xk2 compare comparen compareclear VDDSW VSS sg13g2_nor2_1
xk3 comparen compare start VDDSW VSS sg13g2_nor2_1
xk4 cmpclki PD compare VDDSW VSS sg13g2_nor2b_1
xk5 CMPCLK cmpclki VDDSW VSS sg13g2_buf_2

* band comparisons, only while DVS is high
xb1 CMPCLKB cmpclki DVS VDDSW VSS sg13g2_and2_2
xb2 banddone DONEF DONEH VDDSW VSS sg13g2_and2_1
xb3 bandready banddone DVS VDDSW VSS sg13g2_nand2b_1
xb4 decided donedelayed bandready VDDSW VSS sg13g2_and2_1
xb5 FULL CMPF VDDSW VSS sg13g2_buf_1
xb6 HALF CMPH VDDSW VSS sg13g2_buf_1

* high-side pulse from a decision that fires
xr1 runstart decided CMP VDDSW VSS sg13g2_and2_1
xr2 runclear OSEND pulsereset VDDSW VSS sg13g2_or2_1
xr3 run runn runclear VDDSW VSS sg13g2_nor2_1
xr4 runn run runstart VDDSW VSS sg13g2_nor2_1
xr5 HSON run VDDSW VSS sg13g2_buf_2
xr6 OSRUN run VDDSW VSS sg13g2_buf_2

* pacing timer from a decision that fires no pulse while armed
* the pacer gates END with RUN, so RUN falling on END itself would leave a runt END
* that the request flop can miss, and the pacer would then ring. RUN falls once the
* request is held, and rises again only after END has fallen.
xp1 pacegon donedelayed armed VDDSW VSS sg13g2_nand2_1
xp2 pacestart CMP pacegon VDDSW VSS sg13g2_nor2_1
xp3 paceclear paceendreq pulsereset VDDSW VSS sg13g2_or2_1
xp4 pace pacen paceclear VDDSW VSS sg13g2_nor2_1
xp5 pacen pace pacestart VDDSW VSS sg13g2_nor2_1
xp6 paceready pacing PACEEND VDDSW VSS sg13g2_nand2b_1
xp7 pacing pace paceendreqn paceready VDDSW VSS sg13g2_and3_1
xp8 PACERUN pacing VDDSW VSS sg13g2_buf_1

* low side from the one-shot's end until zero current
xl1 lsstart OSEND CMP VDDSW VSS sg13g2_and2_1
xl2 lsclear ZCD pulsereset VDDSW VSS sg13g2_or2_1
xl3 ls lsn lsclear VDDSW VSS sg13g2_nor2_1
xl4 lsn ls lsstart VDDSW VSS sg13g2_nor2_1
xl5 LSON ls VDDSW VSS sg13g2_buf_2
xl6 ZCDEN ls VDDSW VSS sg13g2_buf_1
xl7 busy run ls VDDSW VSS sg13g2_or2_1
.ends apg
