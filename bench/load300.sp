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

.csparam vddc = {vdd}

.control
save v(vout) v(xboard.nc) v(vinsrc) i(vvin) v(vddlsrc) i(vvddl) i(vload) v(clk32k) v(vref)
+ v(ready) v(mode1) v(mode0) v(xdut.biasok) v(xdut.xapg.arm) v(xdut.cmpclk) v(xdut.cmp) v(xdut.hson)
* the window is the three CLK32K periods from the first edge after READY, so it ends at 124.1 us
* where READY comes before the edge at 32.5 us (at VDDL 1.2 and 1.32 V, 20.2 to 26.8 us in the clean-clone CI run of d3b2497) and at 154.6 us
* where it comes before the one at 63.0 us (38.9 us at VDDL 1.08 V, 0 C). The run stops at 124.3 us
* at the higher supplies, and goes on to 154.8 us where READY came late after all; a stop ends the
* run at a point, so the points before it are those of the whole run. Steps of at most 70 ns between
* governed events
if vddc > 1.1
  stop when time > 124.3u
end
tran 10n 154.8u 0 70n
let vhalf = vddc/2
let tready = 1
meas tran tready when v(ready)=$&vhalf rise=1
let nlast = length(time) - 1
if time[nlast] < 154.7u & tready > 32.4u
  echo "READY came after the edge at 32.5 us, so the run goes on to 154.8 us"
  delete all
  resume
end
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
