idle: quiescent current with the rail held 2% above the reference
.include build/mc/mc_gates.sp
.param vref = 0.8
.param clk_delay = 2u
.param supply_ramp = 10u
.param t_release = 12u
.param rail_start = {1.02*vref}
.include bench/converter.sp

* reference, PD held high while the supplies ramp, DVS low
vvref vrefsrc 0 {vref}
vpd pdsrc 0 pwl(0 0 {supply_ramp} {vdd} {t_release} {vdd} {t_release + 3n} 0)
vdvs dvssrc 0 0
vgbench gbench 0 0

* rail forced above the target, no load
vforce force 0 {1.02*vref}
rforce force vout 0.1
bload load 0 i = 0

.control
save i(vvin) i(vvddl) v(vddl) v(ready) v(mode1) v(mode0) v(xdut.biasok) v(xdut.xapg.arm)
* steps of at most 70 ns between governed events
tran 10n 368.3u 0 70n
rusage time

* logic state as the window opens, before the third clock edge at 2 us + 2 periods
meas tran open_vddl find v(vddl) at=62.9u
meas tran open_ready find v(ready) at=62.9u
meas tran open_mode1 find v(mode1) at=62.9u
meas tran open_mode0 find v(mode0) at=62.9u
meas tran open_biasok find v(xdut.biasok) at=62.9u
meas tran open_arm find v(xdut.xapg.arm) at=62.9u
let half = open_vddl/2
if open_ready < half | open_biasok < half | open_mode1 > half | open_mode0 < half | open_arm > half
  echo "Error: the logic is not in pfm with the arm latch clear when the idle window opens"
else
  meas tran iq_vin avg i(vvin) from=63.04u to=368.21u
  meas tran iq_vddl avg i(vvddl) from=63.04u to=368.21u
  let iq_na = -(iq_vin + iq_vddl)*1e9
  let iq_vin_na = -iq_vin*1e9
  let iq_vddl_na = -iq_vddl*1e9
  print iq_na iq_vin_na iq_vddl_na
end
.endc
.end
