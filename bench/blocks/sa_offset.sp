sa_comp offset: trip search of vout against vref, one mismatch sample a run

.param vref=0.8 preset=0.1

* supplies, the clock buffer on its own
vddl vddl 0 {vdd}
vclkdd clkdd 0 {vdd}

* two comparisons a trial: the first sets the sr latch with vout moved by the preset, the second decides
vclk clkin 0 pwl(0 0 20n 0 20.2n {vdd} 60n {vdd} 60.2n 0 120n 0 120.2n {vdd} 220n {vdd})
xclkbuf clk clkin clkdd 0 sg13g2_buf_1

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

xdut vddl 0 clk vout vref cmp done sa_comp

* two standard-cell inputs on each output
ccmp cmp 0 5f
cdone done 0 5f

.csparam vddc={vdd} vrefc={vref}

.control
save v(clk) v(cmp) v(done)
let vh = vddc/2
let resolution = 50u
let trips = vector(2)
let tsearch = 0
let failed = 0
let lo = 0
let hi = 0
let vt = 0
let phase = 0
let now = 0
let cmpout = 0
let tdecide = 0
let missed = 0
let pass = 0

* pass 0 follows a decision with cmp low, pass 1 one with cmp high
* phases of a search: 0 and 1 the range ends, 2 bisection
while pass < 2
  if pass = 1
    alterparam preset=-0.1
    reset
  end
  setplot const
  * a trial ends where done rises at the second comparison, as cmp has settled one stage earlier
  * and nothing after it is read; a stop ends the run at that point, so the points before it are
  * those of the whole trial
  delete all
  stop when v(done) > $&vh when time > 121n
  let lo = vrefc - 0.03
  let hi = vrefc + 0.03
  let phase = 0
  while phase < 3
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
    alter vtest dc = vt
    tran 0.1n 220n 0 0.5n

    * decision of the second comparison
    let last = length(time) - 1
    let clkhigh = (v(clk) gt vh) * (time gt 100n)
    let tclk = vecmin(time + 1 - clkhigh)
    let donehigh = (v(done) gt vh) * (time gt tclk)
    let tdone = vecmin(time + 1 - donehigh)
    let const.cmpout = v(cmp)[last] gt vh
    let const.tdecide = tdone - tclk
    let const.missed = (v(done)[last] lt vh) | (tdone gt 1)
    destroy $curplot
    setplot const
    if missed
      echo "error: no decision at vout $&vt"
      let failed = 1
    end

    if now = 0
      if cmpout = 0
        echo "error: no trip above $&lo"
        let failed = 1
        break
      end
      let phase = 1
    end
    if now = 1
      if cmpout = 1
        echo "error: no trip below $&hi"
        let failed = 1
        break
      end
      let phase = 2
    end
    if now = 2
      let tsearch = tsearch + (tdecide - tsearch)*(tdecide gt tsearch)
      if cmpout = 1
        let lo = vt
      else
        let hi = vt
      end
      if (hi - lo) lt resolution
        let trips[pass] = (lo + hi)/2
        let phase = 3
      end
    end
  end
  if failed
    break
  end
  let pass = pass + 1
end

* the trip as the mean of both passes, the slowest decision of the bisection
if failed = 0
  let offset_mv = 1e3*(mean(trips) - vrefc)
  let hyst_mv = 1e3*(trips[1] - trips[0])
  let t_trip_ns = 1e9*tsearch
  print offset_mv hyst_mv t_trip_ns
end
.endc
.end
