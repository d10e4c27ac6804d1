ready_step: a 10 uA to 5 mA step 1.9 us after READY
.include bench/mc_cosim.sp
.param vref = 0.8
.param clk_delay = 2u
.param supply_ramp = 10u
.param t_release = 12u
* rail a little above the reference, so the wake comparison fires no pulse and READY comes as early
* after PD's release as it can
.param rail_start = {vref + 0.001}
.include bench/converter.sp

vvref vrefsrc 0 {vref}
vpd pdsrc 0 pwl(0 0 {supply_ramp} {vdd} {t_release} {vdd} {t_release + 3n} 0)
vdvs dvssrc 0 0
vgbench gbench 0 0

* step timer, charged at 0.1 V/us from READY's rise
* the decision that clears wake also starts one pacing period, whose comparison comes 1.2 to 1.7 us
* after READY and would catch an earlier step; the step follows it, so only the detector can answer
bstepcharge 0 stepramp i = 1e-4*0.5*(1 + tanh((v(ready) - {0.5*vdd})/0.02))
cstepramp stepramp 0 1n
rstepramp stepramp 0 1e12

* load: 10 uA from READY, then 5 mA for 10 us from 1.85 us after READY, 100 ns edges
bload load 0 i = 10u*v(loadctl) + (5m - 10u)*(min(1, max(0, (v(stepramp) - 0.185)/0.01))
+ - min(1, max(0, (v(stepramp) - 1.185)/0.01)))

.control
save v(vout) v(ready) v(vsoc) v(stepramp) v(xdut.det) v(xdut.pacerun) v(xdut.xapg.arm)
* ends 10.2 us after the step, once the 10 us of 5 mA are over
stop when v(stepramp) > 1.21
tran 10n 200u 0 70n
rusage time
meas tran vhalf find v(vsoc) at=20u
let half = vhalf/2
meas tran tready when v(ready)=$&half rise=1
meas tran tstep when v(stepramp)=0.19 rise=1
let tend = tstep + 10e-6
meas tran open_pace find v(xdut.pacerun) at=$&tstep
meas tran open_arm find v(xdut.xapg.arm) at=$&tstep
if open_pace > half | open_arm > half
  echo "Error: the pulse path is still pacing or armed at the step"
  quit 1
end
meas tran vstep find v(vout) at=$&tstep
meas tran vmin min v(vout) from=$&tstep to=$&tend
let droop_mv = (vstep - vmin)*1e3
let step_after_ready_us = (tstep - tready)*1e6
let ready_us = tready*1e6
print droop_mv step_after_ready_us ready_us
* a detector masked through the whole step has no trip to report
let tdet = -1
meas tran tdet when v(xdut.det)=$&half rise=1 from=$&tstep
if tdet > 0
  let det_after_step_us = (tdet - tstep)*1e6
  print det_after_step_us
else
  echo "the detector did not trip within 10.2 us of the step"
end
.endc
.end
