sa_comp block bench: decision time, polarity and idle current

* supplies, the clock buffer has its own so that the block current is seen alone
vddl vddl 0 {vdd}
vclkdd clkdd 0 {vdd}

* clock through a standard cell, 200 ns period then one 32.768 kHz period
vclk clkin 0 pwl(0 0 100n 0 102n {vdd} 200n {vdd} 202n 0
+ 300n 0 302n {vdd} 400n {vdd} 402n 0 500n 0 502n {vdd} 600n {vdd} 602n 0
+ 700n 0 702n {vdd} 800n {vdd} 802n 0 900n 0 902n {vdd} 1000n {vdd} 1002n 0
+ 1100n 0 1102n {vdd} 1200n {vdd} 1202n 0
+ 2000n 0 2002n {vdd} 17259n {vdd} 17261n 0 32518n 0 32520n {vdd} 33000n {vdd})
xclkbuf clk clkin clkdd 0 sg13g2_buf_1

* inputs: vout from the output capacitor, vref through the pin's 1 kohm and 10 pF
vvout voutsrc 0 pwl(0 0.79 450n 0.79 452n 0.81 850n 0.81 852n 0 1450n 0 1452n 0.816)
rvout voutsrc vout 10
vvref vrefsrc 0 pwl(0 0.8 850n 0.8 852n 0.6 1450n 0.6 1452n 0.8)
rvref vrefsrc vref 1k
cvref vref 0 10p

xdut vddl 0 clk vout vref cmp done sa_comp

* two standard-cell inputs on each output, equivalent capacitance
ccmp cmp 0 5f
cdone done 0 5f

.csparam vddc={vdd}

.control
save v(clk) v(cmp) v(done) i(vddl) i(vclkdd)
tran 0.05n 33u 0 2n
let vh = vddc/2
meas tran tlow_ns trig v(clk) val=vh rise=2 targ v(done) val=vh rise=2
meas tran thigh_ns trig v(clk) val=vh rise=4 targ v(done) val=vh rise=4
meas tran cmp_low find v(cmp) at=490n
meas tran cmp_high find v(cmp) at=890n
meas tran cmp_vout0 find v(cmp) at=1290n
meas tran done_pre find v(done) at=490n
meas tran tdonefall_ns trig v(clk) val=vh fall=4 targ v(done) val=vh fall=4
meas tran ivddl avg i(vddl) from=2001n to=32519n
meas tran iclk avg i(vclkdd) from=2001n to=32519n
let t_decide_ns = 1e9*max(tlow_ns, thigh_ns)
let t_low_ns = 1e9*tlow_ns
let t_high_ns = 1e9*thigh_ns
let t_done_fall_ns = 1e9*tdonefall_ns
let i_32k_na = -1e9*ivddl
let i_clk_na = -1e9*iclk
let e_cmp_fj = 1e15*i_32k_na*1e-9*vddc/32768
print t_decide_ns t_low_ns t_high_ns t_done_fall_ns
print cmp_low cmp_high cmp_vout0 done_pre
print i_32k_na i_clk_na e_cmp_fj
.endc
.end
