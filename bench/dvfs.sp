dvfs: reference step from 0.6 to 0.8 V with DVS raised, settling within 10 mV
.include cir/huaca_rail.sp
.include bench/board.sp
.include bench/soc_pins.sp
.include bench/mc_cosim.sp
.include bench/code_table.sp
.include bench/trim.sp
.param vref = 0.8
.param clk_delay = 2u
.param t_step = 50u
.param t_hold = 40u

* supplies, stepped reference, board
vvin vinsrc 0 {vin}
vvddl vddlsrc 0 pwl(0 0 10u {vdd})
vvref vrefsrc 0 pwl(0 0.6 {t_step} 0.6 {t_step + 100n} 0.8)
vsoc vsoc 0 pwl(0 0 10u {vdd})
xboard lx vout vin vddl vref vinsrc vddlsrc vrefsrc 0 board

* pins; DVS rises with the step and is held for the step plus about 35 us
vclk clksrc 0 pulse(0 {vdd} {clk_delay} 3n 3n {0.5/32768} {1/32768})
vpd pdsrc 0 0
vdvs dvssrc 0 pwl(0 0 {t_step} 0 {t_step + 3n} {vdd} {t_step + t_hold} {vdd} {t_step + t_hold + 3n} 0)
xsoc vsoc 0 clksrc pdsrc dvssrc clk32k pd dvs ton5 ton4 ton3 ton2 ton1 ton0 gtrim3 gtrim2 gtrim1 gtrim0 soc_pins
+ b5={ton_b5} b4={ton_b4} b3={ton_b3} b2={ton_b2} b1={ton_b1} b0={ton_b0}
+ g3={trim_b3} g2={trim_b2} g1={trim_b1} g0={trim_b0}

* load sink, switched on by the SoC once its supply is up and READY is seen, with a 100 ns edge
bloadon loadon 0 v = (v(vsoc) > {0.5*vdd} && v(ready) > 0.5*v(vsoc)) ? 1 : 0
rloadon loadon loadctl 1k
cloadon loadctl 0 100p
vload vout load 0
bload load 0 i = {iload}*v(loadctl)

xdut vin vddl 0 lx vout vref clk32k pd dvs ton5 ton4 ton3 ton2 ton1 ton0
+ gtrim3 gtrim2 gtrim1 gtrim0 ready mode1 mode0 huaca_rail

* step governor, with windows over both DVS edges
.include bench/governor.sp
vgevt gevt 0 pwl(0 0 {t_step - 2n} 0 {t_step - 1.9n} 1 {t_step + 100n} 1 {t_step + 100.1n} 0
+ {t_step + t_hold - 2n} 0 {t_step + t_hold - 1.9n} 1 {t_step + t_hold + 100n} 1 {t_step + t_hold + 100.1n} 0)

* rail a few mV below the low reference, so wake ends after a half pulse or two
* rail held at its start value through the first microsecond, so the start does not depend on
* the operating point keeping an initial condition (at ss_cold it falls back to gmin stepping
* and drops it); the hold then lets go
bhold vout 0 i = (time < 1u) ? (v(vout) - 0.594) : 0

.control
save v(vout) v(vrefsrc) v(dvs) v(vinsrc) i(vvin) v(vddlsrc) i(vvddl)
+ v(ready) v(mode1) v(mode0) v(xdut.biasok) v(xdut.xapg.arm)
* to 1 us after DVS falls, steps of at most 70 ns between governed events
tran 10n 91u 0 70n
rusage time
let vref = v(vrefsrc)
let vin = v(vinsrc)
let vddl = v(vddlsrc)
let ivin = i(vvin)
let ivddl = i(vvddl)
let biasok = v(xdut.biasok)
let arm = v(xdut.xapg.arm)
set wr_singlescale
set wr_vecnames
wrdata waves.txt vout vref dvs vin ivin vddl ivddl ready mode1 mode0 biasok arm
.endc
.end
