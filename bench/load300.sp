load300: efficiency, regulation and ripple at a 300 uA load
.include bench/mc_cosim.sp
.param clk_delay = 2u
.param supply_ramp = 10u
.param t_release = 12u
* rail a little above the reference, so the wake comparison fires no pulse
.param rail_start = {vref + 0.002}
.include bench/converter.sp

* reference, PD held high while the supplies ramp, DVS low
vvref vrefsrc 0 {vref}
vpd pdsrc 0 pwl(0 0 {supply_ramp} {vdd} {t_release} {vdd} {t_release + 3n} 0)
vdvs dvssrc 0 0
vgbench gbench 0 0

* 300 uA sink once READY is seen
bload load 0 i = 300u*v(loadctl)

.control
save v(vout) v(xboard.nc) v(vinsrc) i(vvin) v(vddlsrc) i(vvddl) i(vload) v(clk32k) v(vref)
+ v(ready) v(mode1) v(mode0) v(xdut.biasok) v(xdut.xapg.arm) v(xdut.cmpclk) v(xdut.cmp) v(xdut.hson)
* five CLK32K periods after the first edge, steps of at most 70 ns between governed events
tran 10n 154.8u 0 70n
rusage time
let vcap = v(vout) - v(xboard.nc)
let vin = v(vinsrc)
let vddl = v(vddlsrc)
let ivin = i(vvin)
let ivddl = i(vvddl)
let iload = i(vload)
let clk = v(clk32k)
let biasok = v(xdut.biasok)
let arm = v(xdut.xapg.arm)
let cmpclk = v(xdut.cmpclk)
let cmp = v(xdut.cmp)
let hson = v(xdut.hson)
set wr_singlescale
set wr_vecnames
wrdata waves.txt vout vcap vin ivin vddl ivddl iload clk vref ready mode1 mode0 biasok arm cmpclk cmp hson
.endc
.end
