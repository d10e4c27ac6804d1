idle: quiescent current with the rail held 2% above the reference
.include cir/huaca_rail.sp
.include bench/board.sp
.include bench/soc_pins.sp
.include build/mc/mc_gates.sp
.include bench/code_table.sp
.include bench/trim.sp
.param vref = 0.8

* supplies from power-up, reference, board
vvin vinsrc 0 {vin}
vvddl vddlsrc 0 pwl(0 0 10u {vdd})
vvref vrefsrc 0 {vref}
vsoc vsoc 0 {vdd}
xboard lx vout vin vddl vref vinsrc vddlsrc vrefsrc 0 board

* pins
vclk clksrc 0 pulse(0 {vdd} 2u 3n 3n {0.5/32768} {1/32768})
vpd pdsrc 0 0
vdvs dvssrc 0 0
xsoc vsoc 0 clksrc pdsrc dvssrc clk32k pd dvs ton5 ton4 ton3 ton2 ton1 ton0 gtrim3 gtrim2 gtrim1 gtrim0 soc_pins
+ b5={ton_b5} b4={ton_b4} b3={ton_b3} b2={ton_b2} b1={ton_b1} b0={ton_b0}
+ g3={trim_b3} g2={trim_b2} g1={trim_b1} g0={trim_b0}

* rail forced above the target
vforce force 0 {1.02*vref}
rforce force vout 0.1

xdut vin vddl 0 lx vout vref clk32k pd dvs ton5 ton4 ton3 ton2 ton1 ton0
+ gtrim3 gtrim2 gtrim1 gtrim0 ready mode1 mode0 huaca_rail

.control
save i(vvin) i(vvddl) v(ready) v(xdut.cmpclk)
tran 10n 460u
* ten clock periods from the rising edge at 2 us + 5 periods
meas tran iq_vin avg i(vvin) from=154.59u to=459.76u
meas tran iq_vddl avg i(vvddl) from=154.59u to=459.76u
meas tran ready_v find v(ready) at=150u
let iq_na = -(iq_vin + iq_vddl)*1e9
let iq_vin_na = -iq_vin*1e9
let iq_vddl_na = -iq_vddl*1e9
print iq_na iq_vin_na iq_vddl_na
.endc
.end
