sa_comp and the two band comparators on one vref: trip search of each, one mismatch sample a run

.param vref=0.8 preset=0.12 full=75 half=33 main=0

* supplies, the clock gates on their own
vddl vddl 0 {vdd}
vclkdd clkdd 0 {vdd}

* two comparisons a trial: the first sets the sr latches with vout moved by the preset, the second decides
vclk clkin 0 pwl(0 0 20n 0 20.2n {vdd} 60n {vdd} 60.2n 0 120n 0 120.2n {vdd} 220n {vdd})
venable enable 0 {vdd}
xclkmain clkmain clkin clkdd clkdd 0 sg13g2_and2_1
xclkband clkband clkin enable clkdd 0 sg13g2_and2_1

* simulation control: breakpoints every 0.2 ns from each clock edge to the end of its decision,
* because a long step into the cascade after an edge or into the regeneration can stop the run.
* the pulses keep a flat top, since with a zero width ngspice drops their later breakpoints
vtickfirst tickfirst 0 pulse(0 1 19.925n 0.2n 0.2n 0.2n 0.8n 13)
vtickfall tickfall 0 pulse(0 1 59.925n 0.2n 0.2n 0.2n 0.8n 3)
vticktest ticktest 0 pulse(0 1 119.925n 0.2n 0.2n 0.2n 0.8n 57)
rtickfirst tickfirst 0 1k
rtickfall tickfall 0 1k
rticktest ticktest 0 1k

* vout from the output capacitor, vref through the pin's 1 kohm and 10 pF
vtest voutsrc voutpre dc {vref}
vpreset voutpre 0 pwl(0 {preset} 70n {preset} 72n 0)
rvout voutsrc vout 10
vvref vrefsrc 0 {vref}
rvref vrefsrc vref 1k
cvref vref 0 10p

xmain vddl 0 clkmain vout vref cmpmain donemain sa_comp
xfull vddl 0 clkband vout vref cmpfull donefull sa_band fingers={full}
xhalf vddl 0 clkband vout vref cmphalf donehalf sa_band fingers={half}

* two standard-cell inputs on each output
cmain cmpmain 0 5f
cmaindone donemain 0 5f
cfull cmpfull 0 5f
cfulldone donefull 0 5f
chalf cmphalf 0 5f
chalfdone donehalf 0 5f

.csparam vddc={vdd} vrefc={vref} mainc={main}

.control
save v(clkmain) v(clkband) v(cmpmain) v(donemain) v(cmpfull) v(donefull) v(cmphalf) v(donehalf)
let vh = vddc/2
let resolution = 50u

* targets: 0 sa_comp with the band clock off, 1 sa_comp with it on, 2 full, 3 half
let rangelo = vector(4)
let rangehi = vector(4)
let rangelo[0] = vrefc - 0.03
let rangehi[0] = vrefc + 0.03
let rangelo[1] = vrefc - 0.03
let rangehi[1] = vrefc + 0.03
let rangelo[2] = vrefc - 0.08
let rangehi[2] = vrefc - 0.005
let rangelo[3] = vrefc - 0.03
let rangehi[3] = vrefc + 0.01
let trips = vector(4)
let tsearch = vector(4)*0
let toverdrive = vector(4)*0
let failed = 0
let lo = 0
let hi = 0
let vt = 0
let phase = 0
let now = 0
let cmpout = 0
let tdecide = 0
let missed = 0
let wrong = 0
let target = 2 - 2*mainc

* phases of a search: 0 and 1 the range ends, 2 bisection, 3 and 4 at 10 mV below and above the trip
while target < 4
  if target = 0
    alter venable dc = 0
  else
    alter venable dc = vddc
  end
  if target < 2
    set outnet = cmpmain
    set donenet = donemain
    set clknet = clkmain
  else
    set clknet = clkband
    if target = 2
      set outnet = cmpfull
      set donenet = donefull
    else
      set outnet = cmphalf
      set donenet = donehalf
    end
  end

  * a trial ends where the searched comparator's done rises at the second comparison, as its cmp
  * has settled one stage earlier and nothing after it is read; a stop ends the run at that point,
  * so the points before it are those of the whole trial
  delete all
  stop when v($donenet) > $&vh when time > 121n

  let lo = rangelo[target]
  let hi = rangehi[target]
  let phase = 0
  while phase < 5
    let now = phase
    if now = 0
      let vt = lo
    end
    if now = 1
      let vt = hi
    end
    if now = 2
      let vt = (lo + hi)/2
    end
    if now = 3
      let vt = trips[target] - 0.01
    end
    if now = 4
      let vt = trips[target] + 0.01
    end
    alter vtest dc = vt
    tran 0.1n 220n 0 0.5n

    * decision of the second comparison
    let last = length(time) - 1
    let clkhigh = (v($clknet) gt vh) * (time gt 100n)
    let tclk = vecmin(time + 1 - clkhigh)
    let donehigh = (v($donenet) gt vh) * (time gt tclk)
    let tdone = vecmin(time + 1 - donehigh)
    let const.cmpout = v($outnet)[last] gt vh
    let const.tdecide = tdone - tclk
    let const.missed = (v($donenet)[last] lt vh) | (tdone gt 1)
    destroy $curplot
    setplot const
    if missed
      echo "error: no decision of $outnet at vout $&vt"
      let failed = 1
    end

    if now = 0
      if cmpout = 0
        echo "error: no trip of $outnet above $&lo"
        let failed = 1
        break
      end
      let phase = 1
    end
    if now = 1
      if cmpout = 1
        echo "error: no trip of $outnet below $&hi"
        let failed = 1
        break
      end
      let phase = 2
    end
    if now = 2
      let tsearch[target] = tsearch[target] + (tdecide - tsearch[target])*(tdecide gt tsearch[target])
      if cmpout = 1
        let lo = vt
      else
        let hi = vt
      end
      if (hi - lo) lt resolution
        let trips[target] = (lo + hi)/2
        let phase = 3
      end
    end
    if now > 2
      let toverdrive[target] = toverdrive[target] + (tdecide - toverdrive[target])*(tdecide gt toverdrive[target])
      let wrong = cmpout eq (now eq 4)
      if wrong
        echo "error: $outnet decided wrongly 10 mV from its trip"
        let failed = 1
      end
      let phase = phase + 1
    end
  end
  if failed
    break
  end
  let target = target + 1
end

* thresholds as vref less the trip
if failed = 0
  let full_mv = 1e3*(vrefc - trips[2])
  let half_mv = 1e3*(vrefc - trips[3])
  let t_full_ns = 1e9*toverdrive[2]
  let t_half_ns = 1e9*toverdrive[3]
  let t_full_trip_ns = 1e9*tsearch[2]
  let t_half_trip_ns = 1e9*tsearch[3]
  print full_mv half_mv t_full_ns t_half_ns t_full_trip_ns t_half_trip_ns
  if mainc
    let offset_mv = 1e3*(trips[1] - vrefc)
    let kick_mv = 1e3*(trips[1] - trips[0])
    print offset_mv kick_mv
  end
end
.endc
.end
