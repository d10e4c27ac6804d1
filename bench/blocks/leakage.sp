static current of the control and the power stage, block by block
.include cir/bias.sp
.include bench/code_table.sp

.param vref=0.8

* one supply a block, and one for the cells that drive the inputs
* every supply ramps in 2 us, because the settled operating point fails at ss_cold
vvin vin 0 pwl(0 0 2u {vin})
vvddl vddl 0 pwl(0 0 2u {vdd})
vbias vdd_bias 0 pwl(0 0 2u {vdd})
vctdet vdd_ctdet 0 pwl(0 0 2u {vdd})
vsacomp vdd_sacomp 0 pwl(0 0 2u {vdd})
vsaband vdd_saband 0 pwl(0 0 2u {vdd})
voneshot vdd_oneshot 0 pwl(0 0 2u {vdd})
vzcd vdd_zcd 0 pwl(0 0 2u {vdd})
vapg vdd_apg 0 pwl(0 0 2u {vdd})
vpacer vdd_pacer 0 pwl(0 0 2u {vdd})
vcells vddl_cells 0 pwl(0 0 2u {vdd})

* simulation control: breakpoints every 0.5 ns from 0.4 to 1.6 us, while the supplies cross
* about 0.2 to 0.9 V, because at ss_cold a long step there stopped the run at 0.98 us
vtick tick 0 pulse(0 1 0.4u 0.5n 0.5n 0.5n 2n 600)
rtick tick 0 1k

* static input levels
vlo lo 0 0
vhi hi 0 pwl(0 0 2u {vdd})
vcode5 code5_in 0 pwl(0 0 2u {ton_b5*vdd})
vcode4 code4_in 0 pwl(0 0 2u {ton_b4*vdd})
vcode3 code3_in 0 pwl(0 0 2u {ton_b3*vdd})
vcode2 code2_in 0 pwl(0 0 2u {ton_b2*vdd})
vcode1 code1_in 0 pwl(0 0 2u {ton_b1*vdd})
vcode0 code0_in 0 pwl(0 0 2u {ton_b0*vdd})

* reference and detector running, vout held 2% above vref
xbpd pd lo vddl_cells 0 sg13g2_buf_1
xbias vdd_bias 0 pd nbias pbias biasok bias
xbg0 g0 hi vddl_cells 0 sg13g2_buf_1
xbg1 g1 hi vddl_cells 0 sg13g2_buf_1
xbg2 g2 hi vddl_cells 0 sg13g2_buf_1
xbg3 g3 lo vddl_cells 0 sg13g2_buf_1
vvout vout 0 pwl(0 0 2u {1.02*vref})
vvref vref_src 0 pwl(0 0 2u {vref})
rvref vref_src vref 1k
cvref vref 0 10p
xdet vdd_ctdet 0 pd vout vref nbias pbias g0 g1 g2 g3 det ctdet
cdet det 0 5f

* comparator with its clock low after one decision, which settles its sr latch
vclk clk_in 0 pwl(0 0 5u 0 5.002u {vdd} 5.2u {vdd} 5.202u 0)
xbclk cmpclk clk_in vddl_cells 0 sg13g2_buf_1
xcmp vdd_sacomp 0 cmpclk vout vref cmp done sa_comp
ccmp cmp 0 5f
cdone done 0 5f

* the two band comparators on the same clock
xcmpf vdd_saband 0 cmpclk vout vref cmpf donef sa_band fingers=75
xcmph vdd_saband 0 cmpclk vout vref cmph doneh sa_band fingers=33
ccmpf cmpf 0 5f
cdonef donef 0 5f
ccmph cmph 0 5f
cdoneh doneh 0 5f

* one-shot with run low, code from the table
xbrun osrun lo vddl_cells 0 sg13g2_buf_1
xbc5 code5 code5_in vddl_cells 0 sg13g2_buf_1
xbc4 code4 code4_in vddl_cells 0 sg13g2_buf_1
xbc3 code3 code3_in vddl_cells 0 sg13g2_buf_1
xbc2 code2 code2_in vddl_cells 0 sg13g2_buf_1
xbc1 code1 code1_in vddl_cells 0 sg13g2_buf_1
xbc0 code0 code0_in vddl_cells 0 sg13g2_buf_1
xos vdd_oneshot 0 osrun code0 code1 code2 code3 code4 code5 osend oneshot
cosend osend 0 5f

* zero-current comparator with en low, on the power stage's lx and gls
xbzen zcden lo vddl_cells 0 sg13g2_buf_1
xzcd vdd_zcd vin 0 lx gls zcden zcd zcd
czcd zcd 0 5f

* pulse path with pd low and bias_ok low, so its latches are held in reset and nothing switches
xbbok biasok_pin lo vddl_cells 0 sg13g2_buf_1
xbclkin clk32k lo vddl_cells 0 sg13g2_buf_1
xbdvs dvs lo vddl_cells 0 sg13g2_buf_1
xbrw5 coderaw5 code5_in vddl_cells 0 sg13g2_buf_1
xbrw4 coderaw4 code4_in vddl_cells 0 sg13g2_buf_1
xbrw3 coderaw3 code3_in vddl_cells 0 sg13g2_buf_1
xbrw2 coderaw2 code2_in vddl_cells 0 sg13g2_buf_1
xbrw1 coderaw1 code1_in vddl_cells 0 sg13g2_buf_1
xbrw0 coderaw0 code0_in vddl_cells 0 sg13g2_buf_1
xbmode1 moderaw1 lo vddl_cells 0 sg13g2_buf_1
xbmode0 moderaw0 lo vddl_cells 0 sg13g2_buf_1
xapg vdd_apg 0 pd biasok_pin clk32k det_apg dvs cmp_apg done_apg osend_apg zcd_apg paceend
+ cmpclk_apg hson_apg lson_apg osrun_apg zcden_apg pacerun wake_apg rstb vddsw
+ coderaw5 coderaw4 coderaw3 coderaw2 coderaw1 coderaw0 moderaw1 moderaw0
+ apgcode5 apgcode4 apgcode3 apgcode2 apgcode1 apgcode0 ready mode1 mode0
+ cmpf_apg donef_apg cmph_apg doneh_apg cmpclkb_apg full_apg half_apg apg
xbdet det_apg lo vddl_cells 0 sg13g2_buf_1
xbcmp cmp_apg lo vddl_cells 0 sg13g2_buf_1
xbdone done_apg lo vddl_cells 0 sg13g2_buf_1
xbosend osend_apg lo vddl_cells 0 sg13g2_buf_1
xbzcd zcd_apg lo vddl_cells 0 sg13g2_buf_1
xbcmpf cmpf_apg lo vddl_cells 0 sg13g2_buf_1
xbdonef donef_apg lo vddl_cells 0 sg13g2_buf_1
xbcmph cmph_apg lo vddl_cells 0 sg13g2_buf_1
xbdoneh doneh_apg lo vddl_cells 0 sg13g2_buf_1
capg1 cmpclk_apg 0 5f
capg2 hson_apg 0 5f
capg3 lson_apg 0 5f
capg4 osrun_apg 0 5f
capg5 zcden_apg 0 5f
capg6 ready 0 5f
capg7 cmpclkb_apg 0 5f

* pacer on the pulse path's run, idle
xpace vdd_pacer 0 pacerun paceend pacer
cpaceend paceend 0 5f

* power stage, both commands held low
xbhs hs_on lo vddl_cells 0 sg13g2_buf_1
xbls ls_on lo vddl_cells 0 sg13g2_buf_1
xlvhs vddl vin 0 hs_on hs_in lvshift
xlvls vddl vin 0 ls_on ls_in lvshift
xhs vin 0 hs_in gls ghs hs_drv
xls vin 0 ls_in ghs gls ls_drv
xsw vin 0 lx ghs gls pswitch

* lx held at the output voltage through the winding resistance
rwind lx lx_s 0.5
vlx lx_s 0 pwl(0 0 2u 0.8)

.control
save i(vvin) i(vvddl) i(vbias) i(vctdet) i(vsacomp) i(vsaband) i(voneshot) i(vzcd) i(vapg) i(vpacer) v(biasok)
tran 10n 60u 0 100n

* the reference starts within 40 us at every corner
meas tran ivin avg i(vvin) from=50u to=60u
meas tran ivddl avg i(vvddl) from=50u to=60u
meas tran ibias avg i(vbias) from=50u to=60u
meas tran ictdet avg i(vctdet) from=50u to=60u
meas tran isacomp avg i(vsacomp) from=50u to=60u
meas tran isaband avg i(vsaband) from=50u to=60u
meas tran ioneshot avg i(voneshot) from=50u to=60u
meas tran izcd avg i(vzcd) from=50u to=60u
meas tran iapg avg i(vapg) from=50u to=60u
meas tran ipacer avg i(vpacer) from=50u to=60u
meas tran biasok_v find v(biasok) at=60u

let ileak_vin_na = -ivin*1e9
let ileak_vddl_na = -ivddl*1e9
let ileak_bias_na = -ibias*1e9
let ileak_ctdet_na = -ictdet*1e9
let ileak_sa_comp_na = -isacomp*1e9
let ileak_sa_band_na = -isaband*1e9
let ileak_oneshot_na = -ioneshot*1e9
let ileak_zcd_na = -izcd*1e9
let ileak_apg_na = -iapg*1e9
let ileak_pacer_na = -ipacer*1e9
let ileak_control_na = ileak_bias_na + ileak_ctdet_na + ileak_sa_comp_na + ileak_sa_band_na + ileak_oneshot_na + ileak_zcd_na + ileak_vddl_na + ileak_apg_na + ileak_pacer_na
print ileak_vin_na
print ileak_vddl_na
print ileak_bias_na ileak_ctdet_na ileak_sa_comp_na ileak_sa_band_na
print ileak_oneshot_na ileak_zcd_na ileak_apg_na ileak_pacer_na
print ileak_control_na biasok_v
.endc
.end
