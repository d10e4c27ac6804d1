apg wake with its latches forced wrong while the switched rail is down
.include bench/mc_cosim.sp
.include cir/pacer.sp

* supplies; the stimulus cells have their own
vddl vddl 0 {vdd}
vcelldd celldd 0 {vdd}
xone one celldd 0 sg13g2_tiehi
xzero zero celldd 0 sg13g2_tielo

* pins through standard cells
vpd pdin 0 pwl(0 0 20n 0 22n {vdd} 320n {vdd} 322n 0)
xpdbuf pd pdin celldd 0 sg13g2_buf_1
vbiasok biasokin 0 pwl(0 0 2.32u 0 2.322u {vdd})
xbiasokbuf biasok biasokin celldd 0 sg13g2_buf_1
xclk clk celldd 0 sg13g2_tielo
xdvs dvs celldd 0 sg13g2_tielo
xdet det celldd 0 sg13g2_tielo

* on-time code 43
xton5 ton5 celldd 0 sg13g2_tiehi
xton4 ton4 celldd 0 sg13g2_tielo
xton3 ton3 celldd 0 sg13g2_tiehi
xton2 ton2 celldd 0 sg13g2_tielo
xton1 ton1 celldd 0 sg13g2_tiehi
xton0 ton0 celldd 0 sg13g2_tiehi

* comparator, one-shot and zero-current comparator as in apg_block, rail below the target
xcmpq cmp cmpclk one one celldd 0 sg13g2_dfrbpq_1
rdone cmpclk donex 20k
cdone donex 0 0.3p
xdonedis donex zero cmpclk celldd 0 sg13g2_ebufn_2
xdonebuf donedly donex celldd 0 sg13g2_buf_1
xdone done cmpclk donedly celldd 0 sg13g2_and2_1
ros osrun osx 100k
cos osx 0 0.4p
xosdis osx zero osrun celldd 0 sg13g2_ebufn_2
xosbuf osdly osx celldd 0 sg13g2_buf_1
xosend osend osrun osdly celldd 0 sg13g2_and2_1
rzcd zcden zcdx 100k
czcd zcdx 0 0.3p
xzcddis zcdx zero zcden celldd 0 sg13g2_ebufn_2
xzcdbuf zcddly zcdx celldd 0 sg13g2_buf_1
xzcd zcd zcden zcddly celldd 0 sg13g2_and2_1

xapg vddl 0 pd biasok clk det dvs cmp done osend zcd paceend
+ cmpclk hson lson osrun zcden pacerun wake rstb vddsw
+ coderaw5 coderaw4 coderaw3 coderaw2 coderaw1 coderaw0 moderaw1 moderaw0
+ code5 code4 code3 code2 code1 code0 ready mode1 mode0
+ zero zero zero zero cmpclkb full half apg
xmc vddsw 0 clk rstb det dvs cmp wake full half ton5 ton4 ton3 ton2 ton1 ton0
+ coderaw5 coderaw4 coderaw3 coderaw2 coderaw1 coderaw0 moderaw1 moderaw0 mc
xpace vddl 0 pacerun paceend pacer

ccode5 code5 0 5f
ccode4 code4 0 5f
ccode3 code3 0 5f
ccode2 code2 0 5f
ccode1 code1 0 5f
ccode0 code0 0 5f
chson hson 0 5f
clson lson 0 5f

* forced states
* three-state cells on the switched rail drive both sides of each latch while PD is
* high and let go as it falls: a comparison requested (end-of-pulse latch and clock
* flop), the high and low side on, the pacer running and the wake latch clear
xforcebuf forceoff pdin celldd 0 sg13g2_inv_1
xforcehi forcehi vddsw 0 sg13g2_tiehi
xforcelo forcelo vddsw 0 sg13g2_tielo
xf1 xapg.pulseend forcehi forceoff vddsw 0 sg13g2_ebufn_2
xf2 xapg.pulseendn forcelo forceoff vddsw 0 sg13g2_ebufn_2
xf3 xapg.xi2.net5 forcehi forceoff vddsw 0 sg13g2_ebufn_2
xf4 xapg.xi2.net2 forcelo forceoff vddsw 0 sg13g2_ebufn_2
xf5 xapg.run forcehi forceoff vddsw 0 sg13g2_ebufn_2
xf6 xapg.runn forcelo forceoff vddsw 0 sg13g2_ebufn_2
xf7 xapg.ls forcehi forceoff vddsw 0 sg13g2_ebufn_2
xf8 xapg.lsn forcelo forceoff vddsw 0 sg13g2_ebufn_2
xf9 xapg.pace forcehi forceoff vddsw 0 sg13g2_ebufn_2
xf10 xapg.pacen forcelo forceoff vddsw 0 sg13g2_ebufn_2
xf11 xapg.wakelatch forcelo forceoff vddsw 0 sg13g2_ebufn_2
xf12 xapg.wakelatchn forcehi forceoff vddsw 0 sg13g2_ebufn_2

* step governor, 0.2 ns ticks over the bench's own events, so no long step enters a cascade
vgovwin gwin 0 pwl(0 0 18n 0 18.1n 1 40n 1 40.1n 0 318n 0 318.1n 1 340n 1 340.1n 0 2.318u 0 2.3181u 1)
rgovwin gwin 0 1k
agov gwin gtick govosc
.model govosc d_osc(cntl_array=[-1 0.4 0.6 2] freq_array=[1e3 1e3 2.5e9 2.5e9] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)
agovb [gtick] [gout] govdac
.model govdac dac_bridge(out_low=0 out_high=1e-3 t_rise=1e-12 t_fall=1e-12)
rgov gout 0 1k

.csparam vddc={vdd}

.control
save v(pdin) v(pd) v(biasok) v(vddsw) v(cmpclk) v(cmp) v(done) v(hson) v(lson) v(osrun) v(zcden) v(pacerun) v(ready) v(wake)
+ v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xapg.pulseend) v(xapg.clockreq) v(xapg.run) v(xapg.ls) v(xapg.pace) v(xapg.wakelatch) v(xapg.compare) v(xapg.pulsereset) v(xapg.reset)
tran 0.1n 2.4u 0 2n
let vh = vddc/2
let vrunt = 0.1*vddc
let code = 32*(v(code5) gt vh) + 16*(v(code4) gt vh) + 8*(v(code3) gt vh) + 4*(v(code2) gt vh) + 2*(v(code1) gt vh) + (v(code0) gt vh)

* forced states as PD falls
meas tran trelease when v(pdin)=vh fall=1
meas tran vddsw_release_v find v(vddsw) at=$&trelease
meas tran pulseend_release_v find v(xapg.pulseend) at=$&trelease
meas tran clockreq_release_v find v(xapg.clockreq) at=$&trelease
meas tran run_release_v find v(xapg.run) at=$&trelease
meas tran ls_release_v find v(xapg.ls) at=$&trelease
meas tran pace_release_v find v(xapg.pace) at=$&trelease
meas tran wakelatch_release_v find v(xapg.wakelatch) at=$&trelease
let vforce = vddsw_release_v/2
let unforced = (pulseend_release_v le vforce) + (clockreq_release_v le vforce) + (run_release_v le vforce)
let unforced = unforced + (ls_release_v le vforce) + (pace_release_v le vforce) + (wakelatch_release_v ge vforce)

* until BIAS_OK
meas tran tbiasok when v(biasok)=vh rise=1
meas tran hson_peak_v max v(hson) from=$&trelease to=$&tbiasok
meas tran lson_peak_v max v(lson) from=$&trelease to=$&tbiasok
meas tran cmpclk_peak_v max v(cmpclk) from=$&trelease to=$&tbiasok
meas tran pacerun_peak_v max v(pacerun) from=$&trelease to=$&tbiasok
meas tran ready_biasok_v find v(ready) at=$&tbiasok
meas tran vddsw_biasok_v find v(vddsw) at=$&tbiasok

* wake comparison
meas tran twake when v(cmpclk)=vh rise=1 td=$&tbiasok
meas tran ready_wake_v find v(ready) at=$&twake
meas tran code_wake find code at=$&twake
meas tran thson when v(hson)=vh rise=1 td=$&tbiasok
let wake_compare_ns = 1e9*(twake - tbiasok)
let wake_pulse_ns = 1e9*(thson - tbiasok)

let faults = unforced + (hson_peak_v ge vrunt) + (lson_peak_v ge vrunt) + (cmpclk_peak_v ge vrunt)
let faults = faults + (ready_biasok_v ge vh) + (ready_wake_v ge vh) + (code_wake ne 21)
let faults = faults + (wake_compare_ns gt 20)
let wake_state_faults = faults
print vddsw_release_v pulseend_release_v clockreq_release_v run_release_v ls_release_v pace_release_v wakelatch_release_v
print wake_state_faults hson_peak_v lson_peak_v cmpclk_peak_v pacerun_peak_v
print ready_biasok_v ready_wake_v code_wake wake_compare_ns wake_pulse_ns vddsw_biasok_v
.endc
.end
