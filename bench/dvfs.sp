dvfs: reference step from 0.6 to 0.8 V with DVS raised, settling within 10 mV
.include bench/mc_cosim.sp
.param vref = 0.8
.param clk_delay = 2u
.param supply_ramp = 10u
.param t_release = 12u
* rail a little above the low reference, so the wake comparison fires no pulse
.param rail_start = 0.602
.param t_step = 50u
.param t_hold = 38u
.include bench/converter.sp

* stepped reference; DVS rises with the step and is held for t_hold
vvref vrefsrc 0 pwl(0 0.6 {t_step} 0.6 {t_step + 100n} {vref})
vpd pdsrc 0 pwl(0 0 {supply_ramp} {vdd} {t_release} {vdd} {t_release + 3n} 0)
vdvs dvssrc 0 pwl(0 0 {t_step} 0 {t_step + 3n} {vdd} {t_step + t_hold} {vdd} {t_step + t_hold + 3n} 0)
vgbench gbench 0 pwl(0 0 {t_step - 2n} 0 {t_step - 1.9n} 1 {t_step + 100n} 1 {t_step + 100.1n} 0
+ {t_step + t_hold - 2n} 0 {t_step + t_hold - 1.9n} 1 {t_step + t_hold + 100n} 1 {t_step + t_hold + 100.1n} 0)

* load sink once READY is seen
bload load 0 i = {iload}*v(loadctl)
.csparam tstop = {t_step + t_hold + 1u}

.control
save v(vout) v(vrefsrc) v(dvs) v(vinsrc) i(vvin) v(vddlsrc) i(vvddl)
+ v(ready) v(mode1) v(mode0) v(xdut.biasok) v(xdut.xapg.arm) v(xdut.hson) v(xdut.cmpclk)
* to 1 us after DVS falls, steps of at most 70 ns between governed events
tran 10n $&tstop 0 70n
rusage time
let vref = v(vrefsrc)
let vin = v(vinsrc)
let vddl = v(vddlsrc)
let ivin = i(vvin)
let ivddl = i(vvddl)
let biasok = v(xdut.biasok)
let arm = v(xdut.xapg.arm)
let hson = v(xdut.hson)
let cmpclk = v(xdut.cmpclk)
set wr_singlescale
set wr_vecnames
wrdata waves.txt vout vref dvs vin ivin vddl ivddl ready mode1 mode0 biasok arm hson cmpclk
.endc
.end
