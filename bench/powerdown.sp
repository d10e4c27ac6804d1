powerdown: PD rises inside a high-side pulse of a 5 mA burst, then DVS toggles
.include cir/huaca_rail.sp
.include bench/board.sp
.include bench/soc_pins.sp
.include build/mc/mc_gates.sp
.include bench/code_table.sp
.include bench/trim.sp
.param vref = 0.8

* supplies, reference, board
vvin vinsrc 0 {vin}
vvddl vddlsrc 0 pwl(0 0 10u {vdd})
vvref vrefsrc 0 {vref}
vsoc vsoc 0 pwl(0 0 10u {vdd})
xboard lx vout vin vddl vref vinsrc vddlsrc vrefsrc 0 board

* pins; PD comes from the trigger below, DVS pulses after it
vclk clksrc 0 pulse(0 {vdd} 2u 3n 3n {0.5/32768} {1/32768})
vdvs dvssrc 0 pulse(0 {vdd} 100u 3n 3n 10u 20u)
xsoc vsoc 0 clksrc pdsrc dvssrc clk32k pd dvs ton5 ton4 ton3 ton2 ton1 ton0 gtrim3 gtrim2 gtrim1 gtrim0 soc_pins
+ b5={ton_b5} b4={ton_b4} b3={ton_b3} b2={ton_b2} b1={ton_b1} b0={ton_b0}
+ g3={trim_b3} g2={trim_b2} g1={trim_b1} g0={trim_b0}

* PD trigger, SoC side: from 60 us on, the first high-side request sets a flop
* through a 60 ns delay, so PD rises in the middle of that pulse
varm armsrc 0 pwl(0 0 60u 0 60.01u {vdd})
xarm armed armsrc vsoc 0 sg13g2_buf_1
rsense1 lx lxhalf 1meg
rsense2 lxhalf 0 1meg
xtrig trig lxhalf armed vsoc 0 sg13g2_and2_1
rdelay trig trigrc 20k
cdelay trigrc 0 3p
xtrigb trigd trigrc vsoc 0 sg13g2_buf_1
xtie tiehi vsoc 0 sg13g2_tiehi
xpdff pdsrc pdsrcn trigd tiehi resetb vsoc 0 sg13g2_dfrbp_1
vresetb resetb 0 pwl(0 0 1u 0 1.01u {vdd})

* load: a 5 mA burst from 30 us, back to 10 uA once PD is high
iburst vout 0 pwl(0 10u 30u 10u 30.1u 5m 70u 5m 70.1u 10u)

xdut vin vddl 0 lx vout vref clk32k pd dvs ton5 ton4 ton3 ton2 ton1 ton0
+ gtrim3 gtrim2 gtrim1 gtrim0 ready mode1 mode0 huaca_rail

.ic v(vout)={vref} v(xboard.nc)=0

.control
save i(vvin) i(vvddl) v(pd) v(vsoc) v(xdut.hson) v(xdut.lson) v(lx)
tran 10n 260u
meas tran vdd_run find v(vsoc) at=1u
let half = vdd_run/2
meas tran tpd when v(pd)=$&half rise=1
meas tran hs_at_pd find v(xdut.hson) when v(pd)=$&half rise=1
let tfrom = tpd + 50e-6
let tto = tpd + 150e-6
meas tran ipd_vin avg i(vvin) from=$&tfrom to=$&tto
meas tran ipd_vddl avg i(vvddl) from=$&tfrom to=$&tto
meas tran hs_after max v(xdut.hson) from=$&tfrom to=$&tto
let ipd_na = -(ipd_vin + ipd_vddl)*1e9
let pd_in_pulse = hs_at_pd/vdd_run
print ipd_na pd_in_pulse
.endc
.end
