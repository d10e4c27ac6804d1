* surroundings of the whole converter: supplies, board, SoC pins, load enable, the macro and the step governor
* the bench sets the parameters vref, clk_delay, supply_ramp, t_release and rail_start, and drives the
* nodes vrefsrc, pdsrc, dvssrc and gbench and the load through node load
.include cir/huaca_rail.sp
.include bench/board.sp
.include bench/soc_pins.sp
.include bench/code_table.sp
.include bench/trim.sp

* supplies, ramped from zero with PD held high, so the operating point is the trivial one
* (with the supplies up it fell back to a transient operating point at ss_cold, which failed)
vvin vinsrc 0 {vin}
vvddl vddlsrc 0 pwl(0 {supply_ramp > 0 ? 0 : vdd} {max(supply_ramp, 1n)} {vdd})
vsoc vsoc 0 pwl(0 {supply_ramp > 0 ? 0 : vdd} {max(supply_ramp, 1n)} {vdd})
xboard lx vout vin vddl vref vinsrc vddlsrc vrefsrc 0 board

* pins
vclk clksrc 0 pulse(0 {vdd} {clk_delay} 3n 3n {0.5/32768} {1/32768})
xsoc vsoc 0 clksrc pdsrc dvssrc clk32k pd dvs ton5 ton4 ton3 ton2 ton1 ton0 gtrim3 gtrim2 gtrim1 gtrim0 soc_pins
+ b5={ton_b5} b4={ton_b4} b3={ton_b3} b2={ton_b2} b1={ton_b1} b0={ton_b0}
+ g3={trim_b3} g2={trim_b2} g1={trim_b1} g0={trim_b0}

* load enable, the SoC switches its load on once its supply is up and READY is seen, with a 100 ns edge
bloadon loadon 0 v = (v(vsoc) > {0.5*vdd} && v(ready) > 0.5*v(vsoc)) ? 1 : 0
rloadon loadon loadctl 1k
cloadon loadctl 0 100p
vload vout load 0

xdut vin vddl 0 lx vout vref clk32k pd dvs ton5 ton4 ton3 ton2 ton1 ton0
+ gtrim3 gtrim2 gtrim1 gtrim0 ready mode1 mode0 huaca_rail

* rail start
* held at rail_start through the first microsecond, so the start does not depend on the operating
* point keeping an initial condition (at ss_cold it falls back to a transient operating point)
bhold vout 0 i = (time < 1u) ? (v(vout) - {rail_start}) : 0

* step governor, with a window over the release of PD
.include bench/governor.sp
vgrel grel 0 pwl(0 0 {t_release - 2n} 0 {t_release - 1.9n} 1 {t_release + 100n} 1 {t_release + 100.1n} 0)
bgevt gevt 0 v = max(v(grel), v(gbench))
