wake: PD released with the rail at 0.98 of the reference, time to READY
.include build/mc/mc_gates.sp
.param vref = 0.8
.param clk_delay = 2u
* VDDL and the SoC supply ramp with PD high, which then falls
.param supply_ramp = 10u
.param t_release = 15u
.param rail_start = {0.98*vref}
.include bench/converter.sp

vvref vrefsrc 0 {vref}
vpd pdsrc 0 pwl(0 0 {supply_ramp} {vdd} {t_release} {vdd} {t_release + 3n} 0)
vdvs dvssrc 0 0
vgbench gbench 0 0
bload load 0 i = 0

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
