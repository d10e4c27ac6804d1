bursts: the whole converter at 5 mA, where the detector paces the rail in bursts that CLK32K edges fall into
.include bench/mc_cosim.sp
.param vref = 0.8
.param clk_delay = 2u
.param supply_ramp = 10u
.param t_release = 12u
.param rail_start = {vref + 0.002}
.include bench/converter.sp

vvref vrefsrc 0 {vref}
vpd pdsrc 0 pwl(0 0 {supply_ramp} {vdd} {t_release} {vdd} {t_release + 3n} 0)
vdvs dvssrc 0 0
vgbench gbench 0 0

* 5 mA sink once READY is seen
bload load 0 i = 5m*v(loadctl)

.control
save v(vout) v(vddlsrc) v(clk32k) v(vref) v(ready) v(mode1) v(mode0) v(xdut.biasok) v(xdut.xapg.arm)
+ v(xdut.xapg.busy) v(xdut.xapg.compare) v(xdut.cmpclk) v(xdut.hson) v(xdut.lson) v(xdut.paceend)
* two CLK32K periods after the second edge, steps of at most 70 ns between governed events
tran 10n 124u 0 70n
rusage time
let vddl = v(vddlsrc)
let clk = v(clk32k)
let biasok = v(xdut.biasok)
let arm = v(xdut.xapg.arm)
let busy = v(xdut.xapg.busy)
let compare = v(xdut.xapg.compare)
let cmpclk = v(xdut.cmpclk)
let hson = v(xdut.hson)
let lson = v(xdut.lson)
let paceend = v(xdut.paceend)
set wr_singlescale
set wr_vecnames
wrdata waves.txt vout vddl clk vref ready mode1 mode0 biasok arm busy compare cmpclk hson lson paceend
.endc
.end
