.subckt apg VDDL VSS PD BIASOK CLK DET DVS CMP DONE OSEND ZCD
+ CMPCLK HSON LSON OSRUN ZCDEN RSTB VDDSW
+ CODERAW5 CODERAW4 CODERAW3 CODERAW2 CODERAW1 CODERAW0 WAKERAW READYRAW MODERAW1 MODERAW0
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 READY MODE1 MODE0

* power-down header, always-on side
* the header opens only once no pulse is in flight, so a pulse that PD interrupts
* still ends through the zero-current comparator
xoff pdoff busy PD VDDL VSS sg13g2_nor2b_1
xhdr VDDSW pdoff VDDL VDDL sg13_lv_pmos w=16u l=0.13u ng=4 as=1.36p ad=1.36p ps=9.36u pd=9.36u  ; about 20 ohm, burst current of the gated cells
cwsw VDDSW VSS 30f  ; wire estimate, switched rail

* output clamps, hold every gated net low while the header is open
xcl1 CMPCLK pdoff VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcl2 HSON pdoff VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcl3 LSON pdoff VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcl4 OSRUN pdoff VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcl5 ZCDEN pdoff VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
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

* resets
* logic reset waits for BIAS_OK, so the gated cells wake from a known state;
* the pulse flops are not reset by PD itself, only at wake
xrst1 rstbi PD BIASOK VDDSW VSS sg13g2_nor2b_1
xrst2 RSTB rstbi VDDSW VSS sg13g2_buf_1
xrst3 rstp BIASOK PD VDDSW VSS sg13g2_or2_1
xrst4 rstbd rstbi VDDSW VSS sg13g2_dlygate4sd1_1

* controller outputs
xbo1 CODE5 CODERAW5 VDDSW VSS sg13g2_buf_1
xbo2 CODE4 CODERAW4 VDDSW VSS sg13g2_buf_1
xbo3 CODE3 CODERAW3 VDDSW VSS sg13g2_buf_1
xbo4 CODE2 CODERAW2 VDDSW VSS sg13g2_buf_1
xbo5 CODE1 CODERAW1 VDDSW VSS sg13g2_buf_1
xbo6 CODE0 CODERAW0 VDDSW VSS sg13g2_buf_1
xbo7 wake WAKERAW VDDSW VSS sg13g2_buf_1
xbo8 READY READYRAW VDDSW VSS sg13g2_buf_1
xbo9 MODE1 MODERAW1 VDDSW VSS sg13g2_buf_1
xbo10 MODE0 MODERAW0 VDDSW VSS sg13g2_buf_1

* arm latch
* set-dominant and transparent: it follows its holds, and a decision that fires
* no pulse while none holds it finds it clear
xh1 detdvs DET DVS VDDSW VSS sg13g2_or2_1
xh2 request PD detdvs VDDSW VSS sg13g2_nor2b_1
xh3 hold wake request VDDSW VSS sg13g2_or2_1
xh4 arm hold rstbd VDDSW VSS sg13g2_and2_1

* comparison start sources
xs1 lsdelayed ls VDDSW VSS sg13g2_dlygate4sd1_1
xs2 pulseend ls lsdelayed VDDSW VSS sg13g2_nor2b_1
xs3 timerend CMP OSEND VDDSW VSS sg13g2_nor2b_1
xs4 armdelayed arm VDDSW VSS sg13g2_dlygate4sd1_1
xs5 armdelayedn armdelayed VDDSW VSS sg13g2_inv_1
xs6 armrise arm armdelayedn idle VDDSW VSS sg13g2_and3_1
xs7 start pulseend timerend clockreq armrise VDDSW VSS sg13g2_or4_1

* clock select
* a CLK32K edge is taken only when the path is idle, so edges inside a burst are dropped
xi1 idle compare run ls DONE VDDSW VSS sg13g2_nor4_1
xi2 clockreq clockreqn CLK idle clockrb VDDSW VSS sg13g2_dfrbp_1
xi3 clockrb compare RSTB VDDSW VSS sg13g2_nor2b_1

* comparator clock, set by a start, cleared by the decision
xtie high VDDSW VSS sg13g2_tiehi
xd1 donedelayed DONE VDDSW VSS sg13g2_dlygate4sd1_1
xk1 compare comparen start high comparerb VDDSW VSS sg13g2_dfrbp_1
xk2 comparerb donedelayed RSTB VDDSW VSS sg13g2_nor2b_1
xk3 cmpclki PD compare VDDSW VSS sg13g2_nor2b_1
xk4 CMPCLK cmpclki VDDSW VSS sg13g2_buf_2

* pulse or timer from the decision
xr1 runset CMP arm VDDSW VSS sg13g2_or2_1
xr2 run runn donedelayed runset runrb VDDSW VSS sg13g2_dfrbp_1
xr3 runrb OSEND rstp VDDSW VSS sg13g2_nor2b_1
xr4 HSON run CMP VDDSW VSS sg13g2_and2_2
xr5 OSRUN run VDDSW VSS sg13g2_buf_2

* low side from the one-shot's end until zero current
xl1 ls lsn OSEND CMP lsrb VDDSW VSS sg13g2_dfrbp_1
xl2 lsrb ZCD rstp VDDSW VSS sg13g2_nor2b_1
xl3 LSON ls VDDSW VSS sg13g2_buf_2
xl4 ZCDEN ls VDDSW VSS sg13g2_buf_1
xl5 busy run ls VDDSW VSS sg13g2_or2_1
.ends apg
