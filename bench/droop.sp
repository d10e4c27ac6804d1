droop: guard band trimmed on this part, then a 10 uA to 5 mA step just after a pfm pulse
.include bench/mc_cosim.sp
.param vref = 0.8
.param clk_delay = 2u
.param supply_ramp = 10u
.param t_release = 12u
* rail a little above the reference, so the wake comparison fires no pulse and the first pfm pulse
* comes within a few clock periods at 10 uA
.param rail_start = {vref + 0.001}
* trim_mode 1 forces the rail through the detector's threshold at 1 mV/us, with the clock stopped
.param trim_mode = 0
.csparam vddc = {vdd}
.include bench/converter.sp

vvref vrefsrc 0 {vref}
vpd pdsrc 0 pwl(0 0 {supply_ramp} {vdd} {t_release} {vdd} {t_release + 3n} 0)
vdvs dvssrc 0 0

* rail force for the trim, off in the step run
* it takes over from the start hold at 1 us; present at the operating point it made source stepping fail
vforce force 0 pwl(0 {vref + 0.03} 30u {vref + 0.03} 120u {vref - 0.06})
vforceon forceon 0 pwl(0 0 1u 0 1.1u 1)
bforce vout 0 i = {trim_mode}*v(forceon)*(v(vout) - v(force))/0.1

* step trigger, bench side: the first low-side turn-off in pfm after READY clocks a flop, on a supply
* that is up from the start
vtrg vtrg 0 {vdd}
* both levels are decided at the operating point, where the macro is unpowered and LSON floats, since a
* cell input held at mid-rail there stopped the operating point at ss_cold
blsoff lsoff 0 v = v(vtrg)*0.5*(1 + tanh(max(0.4 - v(xdut.lson), 0.6 - v(vddl))/0.02))
xlsbuf lsedge lsoff vtrg 0 sg13g2_buf_1
bpfm pfmready 0 v = v(vtrg)*0.5*(1 + tanh((min(v(ready), min(v(mode0), v(vddl) - v(mode1))) - 0.5*v(vtrg))/0.02))
xstepff stepq stepqn lsedge pfmready resetb vtrg 0 sg13g2_dfrbp_1
vresetb resetb 0 pwl(0 0 1u 0 1.01u {vdd})
xstepb stepgo stepq vtrg 0 sg13g2_buf_1

* load: 10 uA, then 5 mA for 10 us from the trigger, 100 ns edges from a charged ramp
bstepcharge 0 stepramp i = 1e-4*(v(stepgo) > 0.5*v(vtrg) ? 1 : 0)
cstepramp stepramp 0 1n
rstepramp stepramp 0 1e12
* the load is on once the SoC supply is up and READY is seen, as in the other converter benches; drawn
* from time zero, it stopped the operating point at ss_cold, where gmin and source stepping failed
bload load 0 i = v(loadctl)*(10u + (5m - 10u)*(min(1, max(0, v(stepramp)/0.01))
+ - min(1, max(0, (v(stepramp) - 1)/0.01))))

* governor window over the trigger's reset release, which switches the flop's cells
vgbench gbench 0 pwl(0 0 0.998u 0 0.9981u 1 1.05u 1 1.0501u 0)

.control
let vcorner = vddc
* the corner's temperature, as the header's .temp sets it, before the trim runs set their own
let tcorner = $temp
let half = vcorner/2
save v(vout) v(stepgo) v(ready) v(mode1) v(mode0) v(xdut.biasok) v(xdut.xapg.arm) v(vsoc) v(stepramp)
+ v(xdut.lson) v(xdut.hson) v(xdut.cmp) v(xdut.det)

* trim: the guard band nearest 25 mV at 27 C and 1.2 V, searched on this part's own detector by
* stepping the code from 6, the typical part's, by the measured distance at about 2 mV a step, until a code repeats
let tried = vector(16)*0
let code = 6
let best = -1
let bestdev = 1000
let bestguard = 0
let evals = 0
let more = 1
* the trim runs stop the clock and force the rail, so the controller's stand-in serves them, and the
* co-simulation runs once, in the step run
alterparam mc_held = 1
while more > 0.5
  alterparam trim_code = $&code
  alterparam vdd = 1.2
  alterparam trim_mode = 1
  alterparam clk_delay = 1
  reset
  option temp=27
  delete all
  stop when v(xdut.det) > 0.6
  tran 20n 130u 0 70n
  let tdet = -1
  meas tran tdet when v(xdut.det)=0.6 rise=1 from=35u
  if tdet < 0
    echo "Error: the detector did not trip at trim code $&code"
    quit 1
  end
  * the run stops on the trip, and a find at the run's last point fails as out of interval, which
  * stopped a trim run at ff_hot (tmax 70 ns) whose crossing fell there: take that point's rail instead
  let nlast = length(time) - 1
  if tdet > time[nlast] - 1e-15
    let vtrip = v(vout)[nlast]
  else
    meas tran vtrip find v(vout) at=tdet
  end
  let guard = (0.8 - vtrip)*1e3
  echo "trim code $&code guard $&guard mV"
  let tried[code] = 1
  let evals = evals + 1
  if abs(guard - 25) < bestdev
    let bestdev = abs(guard - 25)
    let best = code
    let bestguard = guard
  end
  let next = code + floor((25 - guard)/2 + 0.5)
  if next < 0
    let next = 0
  end
  if next > 15
    let next = 15
  end
  if tried[next] > 0.5 | evals > 5
    let more = 0
  else
    let code = next
  end
  destroy all
end
let trim_code = best
let guard_trim_mv = bestguard
print trim_code guard_trim_mv
if bestguard < 20 | bestguard > 50
  echo "Error: no trim code gives a guard band of 20 to 50 mV"
  quit 1
end

* the same code at the corner's supply and temperature; where the corner is the trim's own 27 C and
* 1.2 V, the trim run of that code is the corner run, which gave the same guard band to the last
* digit at tt (24.4541 mV in both), so it is not run twice
alterparam trim_code = $&best
alterparam vdd = $&vcorner
if abs(tcorner - 27) < 0.01 & abs(vcorner - 1.2) < 1e-6
  let guard_mv = bestguard
  print guard_mv
else
  reset
  delete all
  * a DC operating point first, whose solution starts the transient's: after the trim runs the
  * transient's own operating point failed at ss_cold, where gmin and source stepping both failed
  op
  stop when v(xdut.det) > $&half
  tran 20n 130u 0 70n
  let tdet = -1
  meas tran tdet when v(xdut.det)=$&half rise=1 from=35u
  if tdet < 0
    echo "Error: the detector did not trip at the corner"
    quit 1
  end
  let nlast = length(time) - 1
  if tdet > time[nlast] - 1e-15
    let vtrip = v(vout)[nlast]
  else
    meas tran vtrip find v(vout) at=tdet
  end
  let guard_mv = (0.8 - vtrip)*1e3
  print guard_mv
  destroy all
end

* step run on the trimmed part
alterparam trim_mode = 0
alterparam clk_delay = 2u
alterparam mc_held = 0
reset
delete all
* no DC operating point ahead of this run: a second analysis starts the co-simulation again, which
* cannot run twice in one process
* ends 10.2 us after the step, once the 10 us of 5 mA are over
stop when v(stepramp) > 1.02
tran 10n 800u 0 70n
rusage time
meas tran vhalf find v(vsoc) at=20u
let half = vhalf/2
let tstep = -1
meas tran tstep when v(stepgo)=$&half rise=1
if tstep < 0
  echo "Error: no low-side turn-off after READY in the run, so the load was never stepped"
  quit 1
end
let tend = tstep + 10e-6
meas tran open_ready find v(ready) at=$&tstep
meas tran open_mode1 find v(mode1) at=$&tstep
meas tran open_mode0 find v(mode0) at=$&tstep
meas tran open_arm find v(xdut.xapg.arm) at=$&tstep
if open_ready < half | open_mode1 > half | open_mode0 < half | open_arm > half
  echo "Error: the logic is not in pfm with the arm latch clear at the step"
  quit 1
end
meas tran vstep find v(vout) at=$&tstep
meas tran vmin min v(vout) from=$&tstep to=$&tend
let tdet = -1
meas tran tdet when v(xdut.det)=$&half rise=1 from=$&tstep
if tdet < 0
  echo "Error: the detector did not trip after the step"
  quit 1
end
meas tran vdet find v(vout) at=tdet
let droop_mv = (vstep - vmin)*1e3
let det_trip_mv = (0.8 - vdet)*1e3
let step_us = tstep*1e6
print droop_mv det_trip_mv step_us
.endc
.end
