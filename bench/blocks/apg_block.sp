apg block bench: wake burst, ready, on-time code and pacing under dvs
.include bench/mc_cosim.sp
.include cir/pacer.sp

* supplies; the stimulus cells have their own
vddl vddl 0 {vdd}
vcelldd celldd 0 {vdd}
xone one celldd 0 sg13g2_tiehi
xzero zero celldd 0 sg13g2_tielo

* pins through standard cells
* CLK32K is far too slow for this window, so a fast clock stands in for it from 1.3 us
vpd pdin 0 pwl(0 {vdd} 50n {vdd} 52n 0 10.8u 0 10.802u {vdd})
xpdbuf pd pdin celldd 0 sg13g2_buf_1
vbiasok biasokin 0 pwl(0 0 150n 0 152n {vdd})
xbiasokbuf biasok biasokin celldd 0 sg13g2_buf_1
vclk clkin 0 pulse(0 {vdd} 1.3u 2n 2n 100n 250n)
xclkbuf clk clkin celldd 0 sg13g2_buf_1
vdvs dvsin 0 pwl(0 0 2u 0 2.002u {vdd})
xdvsbuf dvs dvsin celldd 0 sg13g2_buf_1
vdet detin 0 pwl(0 0 7.5u 0 7.502u {vdd})
xdetbuf det detin celldd 0 sg13g2_buf_1

* on-time code 43
xton5 ton5 celldd 0 sg13g2_tiehi
xton4 ton4 celldd 0 sg13g2_tielo
xton3 ton3 celldd 0 sg13g2_tiehi
xton2 ton2 celldd 0 sg13g2_tielo
xton1 ton1 celldd 0 sg13g2_tiehi
xton0 ton0 celldd 0 sg13g2_tiehi

* rail below the target, as the comparator will find it: through the wake burst, and from 7.5 us
* for three pulses, counted on HSON, since the first waits for the pacer, whose phase follows the corner
vbelow belowin 0 pwl(0 {vdd} 450n {vdd} 452n 0 7.5u 0 7.502u {vdd})
vcountrb countrbin 0 pwl(0 0 7.49u 0 7.492u {vdd})
xcountrb countrb countrbin celldd 0 sg13g2_buf_1
xcount1 q1 q1n hson one countrb celldd 0 sg13g2_dfrbp_1
xcount2 q2 q2n hson q1 countrb celldd 0 sg13g2_dfrbp_1
xcount3 q3 q3n hson q2 countrb celldd 0 sg13g2_dfrbp_1
xbelowand below belowin q3n celldd 0 sg13g2_and2_1

* comparator: the decision is taken at the clock's rising edge, done follows about 4 ns later
* and falls with the clock
xcmpq cmp cmpclk below one celldd 0 sg13g2_dfrbpq_1
rdone cmpclk donex 20k
cdone donex 0 0.3p
xdonedis donex zero cmpclk celldd 0 sg13g2_ebufn_2
xdonebuf donedly donex celldd 0 sg13g2_buf_1
xdone done cmpclk donedly celldd 0 sg13g2_and2_1

* band comparators, clocked only while DVS is high: from 7.5 us far (below the full threshold) until
* the first pulse and mid (below the half threshold) until the second, so the third is near; their
* decisions come about 10 ns after the clock, later than the main comparator's, so the pulse must wait
vband bandin 0 pwl(0 0 7.5u 0 7.502u {vdd})
xfarand far bandin q1n celldd 0 sg13g2_and2_1
xmidand mid bandin q2n celldd 0 sg13g2_and2_1
xcmpfq cmpf cmpclkb far one celldd 0 sg13g2_dfrbpq_1
xcmphq cmph cmpclkb mid one celldd 0 sg13g2_dfrbpq_1
rdoneb cmpclkb donebx 50k
cdoneb donebx 0 0.3p
xdonebdis donebx zero cmpclkb celldd 0 sg13g2_ebufn_2
xdonebbuf donebdly donebx celldd 0 sg13g2_buf_1
xdonef donef cmpclkb donebdly celldd 0 sg13g2_and2_1
xdoneh doneh cmpclkb donebdly celldd 0 sg13g2_and2_1

* one-shot: end about 30 ns after run, cleared with run
ros osrun osx 100k
cos osx 0 0.4p
xosdis osx zero osrun celldd 0 sg13g2_ebufn_2
xosbuf osdly osx celldd 0 sg13g2_buf_1
xosend osend osrun osdly celldd 0 sg13g2_and2_1

* zero-current comparator: trips about 20 ns after the low side is enabled
rzcd zcden zcdx 100k
czcd zcdx 0 0.3p
xzcddis zcdx zero zcden celldd 0 sg13g2_ebufn_2
xzcdbuf zcddly zcdx celldd 0 sg13g2_buf_1
xzcd zcd zcden zcddly celldd 0 sg13g2_and2_1

xapg vddl 0 pd biasok clk det dvs cmp done osend zcd paceend
+ cmpclk hson lson osrun zcden pacerun wake rstb vddsw
+ coderaw5 coderaw4 coderaw3 coderaw2 coderaw1 coderaw0 moderaw1 moderaw0
+ code5 code4 code3 code2 code1 code0 ready mode1 mode0
+ cmpf donef cmph doneh cmpclkb full half apg
xmc vddsw 0 clk rstb det dvs cmp wake full half ton5 ton4 ton3 ton2 ton1 ton0
+ coderaw5 coderaw4 coderaw3 coderaw2 coderaw1 coderaw0 moderaw1 moderaw0 mc
xpace vddl 0 pacerun paceend pacer

* one-shot code inputs and the level shifters
ccode5 code5 0 5f
ccode4 code4 0 5f
ccode3 code3 0 5f
ccode2 code2 0 5f
ccode1 code1 0 5f
ccode0 code0 0 5f
chson hson 0 5f
ccmpclkb cmpclkb 0 10f
clson lson 0 5f

.csparam vddc={vdd}

.control
save v(pd) v(biasok) v(clk) v(dvs) v(det) v(below) v(cmpclk) v(cmp) v(done) v(hson) v(osrun) v(osend)
+ v(lson) v(zcd) v(pacerun) v(paceend) v(wake) v(ready) v(mode1) v(mode0)
+ v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xapg.busy) v(xapg.compare) v(vddsw)
+ v(cmpclkb) v(donef) v(doneh) v(cmpf) v(cmph)
tran 0.1n 11.1u 0 0.2n
let vh = vddc/2
let ton = 43
let code = 32*(v(code5) gt vh) + 16*(v(code4) gt vh) + 8*(v(code3) gt vh) + 4*(v(code2) gt vh) + 2*(v(code1) gt vh) + (v(code0) gt vh)
let mode = 2*(v(mode1) gt vh) + (v(mode0) gt vh)

* wake burst and ready
meas tran tpulse1 when v(hson)=vh rise=1
meas tran tnopulse when v(cmp)=vh fall=1 td=450n
meas tran tdecide when v(done)=vh rise=1 td=$&tnopulse
meas tran tready when v(ready)=vh rise=1
meas tran code_wake find code at=400n
let tcheck = tready + 20n
meas tran code_ready find code at=$&tcheck
let ready_ns = 1e9*(tready - tdecide)
meas tran mode_pfm find mode at=1.95u

* dvs with the detector low, then raised
meas tran code_dvs find code at=2.2u
meas tran mode_end find mode at=10.5u

* pulses under dvs take their code from the band decisions, and wait for them
meas tran tpf when v(hson)=vh rise=1 td=7.5u
meas tran tph when v(hson)=vh rise=2 td=7.5u
meas tran tpq when v(hson)=vh rise=3 td=7.5u
let tcheck = tpf + 1n
meas tran code_far find code at=$&tcheck
let tcheck = tph + 1n
meas tran code_mid find code at=$&tcheck
let tcheck = tpq + 1n
meas tran code_near find code at=$&tcheck
meas tran tbandf when v(donef)=vh rise=1 td=7.5u
meas tran tmainf when v(done)=vh rise=1 td=7.5u
let band_to_pulse_ns = 1e9*(tpf - tbandf)
let band_after_main_ns = 1e9*(tbandf - tmainf)
meas tran cmpclkb_idle_v max v(cmpclkb) from=0.2u to=1.9u

* pacing under dvs
meas tran tc1 when v(cmpclk)=vh rise=1 td=2u
meas tran tc2 when v(cmpclk)=vh rise=2 td=2u
meas tran tc3 when v(cmpclk)=vh rise=3 td=2u
meas tran tend when v(paceend)=vh rise=1 td=2u
meas tran trunoff when v(pacerun)=vh fall=1 td=2u
meas tran trunon when v(pacerun)=vh rise=2 td=2u
meas tran osrun_pace_v max v(osrun) from=2u to=7.5u
let pace_period_ns = 1e9*(tc2 - tc1)
let pace_period2_ns = 1e9*(tc3 - tc2)
let end_compare_ns = 1e9*(tc2 - tend)
let run_low_ns = 1e9*(trunon - trunoff)

* power-down while the pacer runs
meas tran tpace when v(pacerun)=vh rise=1 td=$&tpq
meas tran pacerun_pd_v max v(pacerun) from=10.9u to=11.1u
meas tran vddsw_pd_v find v(vddsw) at=11.1u

print ready_ns code_wake code_ready mode_pfm
print code_dvs mode_end code_far code_mid code_near band_to_pulse_ns band_after_main_ns cmpclkb_idle_v
print pace_period_ns pace_period2_ns end_compare_ns run_low_ns osrun_pace_v
print pacerun_pd_v vddsw_pd_v
.endc
.end
