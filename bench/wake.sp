wake: PD released with the rail at 0.98 of the reference, time to READY
.include cir/huaca_rail.sp
.include bench/board.sp
.include bench/soc_pins.sp
.include build/mc/mc_gates.sp
.include bench/code_table.sp
.include bench/trim.sp
.param vref = 0.8
.param clk_delay = 2u

* supplies, reference, board
vvin vinsrc 0 {vin}
vvddl vddlsrc 0 pwl(0 0 10u {vdd})
vvref vrefsrc 0 {vref}
vsoc vsoc 0 pwl(0 0 10u {vdd})
xboard lx vout vin vddl vref vinsrc vddlsrc vrefsrc 0 board

* pins; PD is held high while VDDL ramps and falls at 15 us
vclk clksrc 0 pulse(0 {vdd} {clk_delay} 3n 3n {0.5/32768} {1/32768})
vpd pdsrc 0 pwl(0 0 10u {vdd} 15u {vdd} 15.003u 0)
vdvs dvssrc 0 0
xsoc vsoc 0 clksrc pdsrc dvssrc clk32k pd dvs ton5 ton4 ton3 ton2 ton1 ton0 gtrim3 gtrim2 gtrim1 gtrim0 soc_pins
+ b5={ton_b5} b4={ton_b4} b3={ton_b3} b2={ton_b2} b1={ton_b1} b0={ton_b0}
+ g3={trim_b3} g2={trim_b2} g1={trim_b1} g0={trim_b0}

xdut vin vddl 0 lx vout vref clk32k pd dvs ton5 ton4 ton3 ton2 ton1 ton0
+ gtrim3 gtrim2 gtrim1 gtrim0 ready mode1 mode0 huaca_rail

* step governor, with a window over the header closing at PD release
.include bench/governor.sp
vgevt gevt 0 pwl(0 0 14.998u 0 14.9981u 1 15.1u 1 15.1001u 0)

* rail held at its start value through the first microsecond, so the start does not depend on
* the operating point keeping an initial condition (at ss_cold it falls back to gmin stepping
* and drops it); the hold then lets go
bhold vout 0 i = (time < 1u) ? (v(vout) + {-0.98*vref}) : 0

.control
save v(vout) v(pd) v(ready) v(xdut.biasok) v(vddl)
stop when v(ready) > 0.6
* READY is expected well inside three CLK32K periods after PD falls
tran 10n 110u 0 70n
rusage time
meas tran tpd when v(pd)=0.6 fall=1
meas tran tbias when v(xdut.biasok)=0.6 rise=1
meas tran tready when v(ready)=0.6 rise=1
let wake_us = (tready - tpd)*1e6
let bias_ok_us = (tbias - tpd)*1e6
print wake_us bias_ok_us
.endc
.end
