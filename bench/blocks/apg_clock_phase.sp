apg clock phase sweep: CLK32K edges across a burst and around the idle level
.include cir/pacer.sp

* edge times, set by the control section: a starter edge and one phase edge for the runs
* around the idle level, and 27 edges across the burst
.param tstart=10u tphase=10.1u tdet=10u noburst=1
.param e1=10.01u e2=10.02u e3=10.03u e4=10.04u e5=10.05u e6=10.06u e7=10.07u e8=10.08u
+ e9=10.09u e10=10.1u e11=10.11u e12=10.12u e13=10.13u e14=10.14u e15=10.15u e16=10.16u
+ e17=10.17u e18=10.18u e19=10.19u e20=10.2u e21=10.21u e22=10.22u e23=10.23u e24=10.24u
+ e25=10.25u e26=10.26u e27=10.27u

* supplies; the stimulus cells have their own
vddl vddl 0 {vdd}
vcelldd celldd 0 {vdd}
xone one celldd 0 sg13g2_tiehi
xzero zero celldd 0 sg13g2_tielo

* CLK32K through standard cells
vclka clka 0 pwl(0 0 {tstart} 0 {tstart + 50p} {vdd} {tstart + 1n} {vdd} {tstart + 1.05n} 0
+ {tphase} 0 {tphase + 50p} {vdd})
vclkb clkb 0 pwl(0 0 {e1} 0 {e1 + 50p} {vdd} {e1 + 0.4n} {vdd} {e1 + 0.45n} 0
+ {e2} 0 {e2 + 50p} {vdd} {e2 + 0.4n} {vdd} {e2 + 0.45n} 0
+ {e3} 0 {e3 + 50p} {vdd} {e3 + 0.4n} {vdd} {e3 + 0.45n} 0
+ {e4} 0 {e4 + 50p} {vdd} {e4 + 0.4n} {vdd} {e4 + 0.45n} 0
+ {e5} 0 {e5 + 50p} {vdd} {e5 + 0.4n} {vdd} {e5 + 0.45n} 0
+ {e6} 0 {e6 + 50p} {vdd} {e6 + 0.4n} {vdd} {e6 + 0.45n} 0
+ {e7} 0 {e7 + 50p} {vdd} {e7 + 0.4n} {vdd} {e7 + 0.45n} 0
+ {e8} 0 {e8 + 50p} {vdd} {e8 + 0.4n} {vdd} {e8 + 0.45n} 0
+ {e9} 0 {e9 + 50p} {vdd} {e9 + 0.4n} {vdd} {e9 + 0.45n} 0
+ {e10} 0 {e10 + 50p} {vdd} {e10 + 0.4n} {vdd} {e10 + 0.45n} 0
+ {e11} 0 {e11 + 50p} {vdd} {e11 + 0.4n} {vdd} {e11 + 0.45n} 0
+ {e12} 0 {e12 + 50p} {vdd} {e12 + 0.4n} {vdd} {e12 + 0.45n} 0
+ {e13} 0 {e13 + 50p} {vdd} {e13 + 0.4n} {vdd} {e13 + 0.45n} 0
+ {e14} 0 {e14 + 50p} {vdd} {e14 + 0.4n} {vdd} {e14 + 0.45n} 0
+ {e15} 0 {e15 + 50p} {vdd} {e15 + 0.4n} {vdd} {e15 + 0.45n} 0
+ {e16} 0 {e16 + 50p} {vdd} {e16 + 0.4n} {vdd} {e16 + 0.45n} 0
+ {e17} 0 {e17 + 50p} {vdd} {e17 + 0.4n} {vdd} {e17 + 0.45n} 0
+ {e18} 0 {e18 + 50p} {vdd} {e18 + 0.4n} {vdd} {e18 + 0.45n} 0
+ {e19} 0 {e19 + 50p} {vdd} {e19 + 0.4n} {vdd} {e19 + 0.45n} 0
+ {e20} 0 {e20 + 50p} {vdd} {e20 + 0.4n} {vdd} {e20 + 0.45n} 0
+ {e21} 0 {e21 + 50p} {vdd} {e21 + 0.4n} {vdd} {e21 + 0.45n} 0
+ {e22} 0 {e22 + 50p} {vdd} {e22 + 0.4n} {vdd} {e22 + 0.45n} 0
+ {e23} 0 {e23 + 50p} {vdd} {e23 + 0.4n} {vdd} {e23 + 0.45n} 0
+ {e24} 0 {e24 + 50p} {vdd} {e24 + 0.4n} {vdd} {e24 + 0.45n} 0
+ {e25} 0 {e25 + 50p} {vdd} {e25 + 0.4n} {vdd} {e25 + 0.45n} 0
+ {e26} 0 {e26 + 50p} {vdd} {e26 + 0.4n} {vdd} {e26 + 0.45n} 0
+ {e27} 0 {e27 + 50p} {vdd} {e27 + 0.4n} {vdd} {e27 + 0.45n} 0)
xclkor clkab clka clkb celldd 0 sg13g2_or2_1
xclkbuf clk clkab celldd 0 sg13g2_buf_1

* detector, high from the burst's start through its first pulse, so the pulse-end
* decision starts the pacer
vdet detin 0 pwl(0 0 {tdet} 0 {tdet + 2n} {vdd} {tdet + 300n} {vdd} {tdet + 302n} 0)
xdetbuf det detin celldd 0 sg13g2_buf_1

* rail below the target until the burst's one-shot ends, and never in the idle runs
vinit initin 0 pwl(0 0 1n 0 1.05n {vdd})
xinitbuf initrb initin celldd 0 sg13g2_buf_1
vnoburst noburstin 0 {noburst*vdd}
xnoburstbuf noburst noburstin celldd 0 sg13g2_buf_1
xpulsedone pulsedone osend one initrb celldd 0 sg13g2_dfrbpq_1
xbelow below pulsedone noburst celldd 0 sg13g2_nor2_1

* comparator: the decision is taken at the clock's rising edge, done follows about 4 ns later
* and falls with the clock
xcmpq cmp cmpclk below initrb celldd 0 sg13g2_dfrbpq_1
rdone cmpclk donex 20k
cdone donex 0 0.3p
xdonedis donex zero cmpclk celldd 0 sg13g2_ebufn_2
xdonebuf donedly donex celldd 0 sg13g2_buf_1
xdone done cmpclk donedly celldd 0 sg13g2_and2_1

* one-shot: end about 30 ns after run, cleared with run
ros osrun osx 100k
cos osx 0 0.4p
xosdis osx zero osrun celldd 0 sg13g2_ebufn_2
xosbuf osdly osx celldd 0 sg13g2_buf_1
xosend osend osrun osdly celldd 0 sg13g2_and2_1

* zero-current comparator: trips about 20 ns after the low side is enabled
rzcd zcden zcdx 100k
czcd zcdx 0 0.3p
xzcddis zcdx zero zcden celldd 0 sg13g2_ebufn_2
xzcdbuf zcddly zcdx celldd 0 sg13g2_buf_1
xzcd zcd zcden zcddly celldd 0 sg13g2_and2_1

* PD and DVS low, BIAS_OK high, controller outputs tied
xapg vddl 0 zero one clk det zero cmp done osend zcd paceend
+ cmpclk hson lson osrun zcden pacerun wake rstb vddsw
+ one zero one zero one one zero zero
+ code5 code4 code3 code2 code1 code0 ready mode1 mode0
+ zero zero zero zero cmpclkb full half apg
xpace vddl 0 pacerun paceend pacer

ccode5 code5 0 5f
ccode4 code4 0 5f
ccode3 code3 0 5f
ccode2 code2 0 5f
ccode1 code1 0 5f
ccode0 code0 0 5f
chson hson 0 5f
clson lson 0 5f

* the path starts idle after its wake, READY high, so no run pays for the wake and its
* pacing; the latches and the request flops' slave stages are set to that state
.ic v(xapg.wakelatch)=0 v(xapg.wakelatchn)={vdd} v(xapg.compare)=0 v(xapg.comparen)={vdd}
+ v(xapg.run)=0 v(xapg.runn)={vdd} v(xapg.ls)=0 v(xapg.lsn)={vdd} v(xapg.pace)=0 v(xapg.pacen)={vdd}
+ v(xapg.pulseend)=0 v(xapg.pulseendn)={vdd} v(xapg.xi2.net5)=0 v(xapg.xi2.net2)={vdd}
+ v(xapg.xq4.net5)=0 v(xapg.xq4.net2)={vdd}

* step governor: 0.5 ns ticks while the path compares or is busy, after every edge of the
* clock, the clock request, the detector and the pacer, and over the start; 5 ns ticks while
* the pacer ramps
bgovck gckin 0 v = max(v(clka), v(clkb))
rgovck gckin gckd 1k
cgovck gckd 0 1p
bgovcq gcqin 0 v = v(xapg.clockreq)
rgovcq gcqin gcqd 1k
cgovcq gcqd 0 1p
bgovdt gdtin 0 v = v(detin)
rgovdt gdtin gdtd 1k
cgovdt gdtd 0 1p
bgovpr gprin 0 v = v(pacerun)
rgovpr gprin gprd 1k
cgovpr gprd 0 2p
bgovpe gpein 0 v = v(paceend)
rgovpe gpein gped 1k
cgovpe gped 0 2p
bgov gctl 0 v = (v(xapg.compare) > 0.05 || v(xapg.busy) > 0.05 || v(done) > 0.05 || time < 3n
+ || abs(v(gckin) - v(gckd)) > 0.02 || abs(v(xapg.clockreq) - v(gcqd)) > 0.02
+ || abs(v(detin) - v(gdtd)) > 0.02 || abs(v(pacerun) - v(gprd)) > 0.05 || abs(v(paceend) - v(gped)) > 0.05
+ || (v(pacerun) > 0.4 && v(xpace.above) > 0.02)) ? 2
+ : ((v(pacerun) > 0.4 && v(xpace.below) < {vdd} - 0.02) ? 1 : 0)
agov gctl gtick govosc
.model govosc d_osc(cntl_array=[-1 0.5 0.6 1.4 1.6 5] freq_array=[1e3 1e3 1e8 1e8 1e9 1e9]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
agovb [gtick] [gout] govdac
.model govdac dac_bridge(out_low=0 out_high=1e-3 t_rise=1e-12 t_fall=1e-12)
rgov gout 0 1k

* ngspice tightens the truncation tolerance sevenfold once XSPICE devices are present, and
* the governor is one. 3 takes about 30% fewer steps; 7 stopped in the burst at two of the
* crossing corners
.option xtrtol=3

.csparam vddc={vdd}

.control
save v(clk) v(cmpclk) v(xapg.idle) v(hson) v(lson) v(pacerun) v(paceend)
setplot const

* phases generated by bench/blocks/apg_clock_phase.py, do not edit
* seed 32768
compose burst_anchor values 1 1 7 4 4 4 4 8 5 5 5 5 9 2 2 10 6 6 6 6 6 6 6 6 11 3 3
compose burst_value values 0.300552 0.799597 (-2.65496e-10) 0.262372 0.45266 0.641876 0.796741 8.37961e-11 0.232626 0.381303 0.551176 0.789634 9.33855e-11 0.285441 0.677827 (-2.21897e-10) 0.169469 0.22298 0.320278 0.450331 0.510171 0.657974 0.749678 0.874343 (-4.25752e-12) 0.263031 0.710467
compose idle_offset values 2.03011e-11 4.54942e-11 4.32113e-11 4.55354e-11 (-1.02199e-11) (-3.08537e-12) (-4.54149e-11) (-3.64299e-11) 3.24772e-11 1.43431e-11 1.8605e-10 7.13696e-11 8.7876e-10
* end of generated phases

* judging an edge
* no edge across the burst may start a comparison. An edge near the idle level's rise through
* VDDL/2 after a comparison that fired no pulse with nothing armed must start none when more
* than band ahead of it, exactly one when more than band after it, and either within band.
* A comparison clock is a runt when it crosses 0.1 and 0.9 of VDDL a different number of
* times, or is high for less than 2 ns, which the comparator needs
let vh = vddc/2
let band = 20p
let minwidth = 2n
let bisections = 3
let bisect_low = -200p
let bisect_high = 500p
let phase_faults = 0
let runts = 0
let phases = 0
let decision_ps = 0
let starter_compares = 0
let burst_compares = 0
let kind = 0
let k = 0
let tstop = 0
let offset = 0
let dclk = 0
let dstart = 0
let tiburst = 0
let c1r = 0
let c1f = 0
let c2r = 0
let c2f = 0
let c3r = 0
let c3f = 0
let hsr = 0
let hsf = 0
let lsr = 0
let lsf = 0
let prr = 0
let per = 0

* runs: reference with the starter alone, reference burst, burst with its edges, one run for
* each offset around the idle level, then a bisection between the latest edge dropped and
* the earliest taken
let runs = 3 + length(idle_offset) + bisections
let run = 0
while const.run lt const.runs
  let const.kind = (const.run gt 2) + (const.run ge 3 + length(const.idle_offset))

  * stimulus
  if const.run eq 0
    alterparam tstart = 2n
    alterparam tphase = 10.1u
    alterparam tdet = 10u
    alterparam noburst = 1
    let const.tstop = 30n
  end
  if const.run eq 1
    alterparam tstart = 10u
    alterparam tdet = 5n
    alterparam noburst = 0
    let const.tstop = 2.2u
  end
  if const.run eq 2
    let const.k = 0
    while const.k lt length(const.burst_anchor)
      let code = const.burst_anchor[const.k]
      let value = const.burst_value[const.k]
      let target = (code eq 1)*(const.c1r + value*(const.c1f - const.c1r))
      let target = target + (code eq 2)*(const.c2r + value*(const.c2f - const.c2r))
      let target = target + (code eq 3)*(const.c3r + value*(const.c3f - const.c3r))
      let target = target + (code eq 4)*(const.hsr + value*(const.hsf - const.hsr))
      let target = target + (code eq 5)*(const.lsr + value*(const.lsf - const.lsr))
      let target = target + (code eq 6)*(const.prr + value*(const.per - const.prr))
      let target = target + (code eq 7)*(const.hsr + value) + (code eq 8)*(const.hsf + value)
      let target = target + (code eq 9)*(const.lsf + value) + (code eq 10)*(const.prr + value)
      let target = target + (code eq 11)*(const.per + value)
      let edge = target - const.dclk
      let const.k = const.k + 1
      alterparam e$&const.k = $&edge
    end
    let const.tstop = const.tiburst + 10n
  end
  if const.kind ge 1
    alterparam tstart = 2n
    alterparam tdet = 10u
    alterparam noburst = 1
    let const.k = 1
    while const.k le length(const.burst_anchor)
      let edge = 10u + 10n*const.k
      alterparam e$&const.k = $&edge
      let const.k = const.k + 1
    end
    if const.kind eq 1
      let const.offset = const.idle_offset[const.run - 3]
    else
      let const.offset = (const.bisect_low + const.bisect_high)/2
    end
    let edge = 2n + const.dstart + const.offset
    alterparam tphase = $&edge
    let const.tstop = edge + 12n
  end
  reset
  tran 0.1n $&const.tstop 0 20n

  * comparison clocks and runts
  let n = length(v(cmpclk))
  let above = v(cmpclk) gt 0.1*vddc
  let rise10 = nint(mean(above[1,n-1] gt above[0,n-2])*(n-1))
  let above = v(cmpclk) gt 0.9*vddc
  let rise90 = nint(mean(above[1,n-1] gt above[0,n-2])*(n-1))
  let above = v(cmpclk) gt vh
  let rise50 = nint(mean(above[1,n-1] gt above[0,n-2])*(n-1))
  let const.runts = const.runts + abs(rise10 - rise90) + abs(rise10 - rise50)
  let npulse = 1
  while npulse le rise50
    meas tran tup when v(cmpclk)=$&const.vh rise=$&npulse
    meas tran tdown when v(cmpclk)=$&const.vh fall=$&npulse
    let const.runts = const.runts + (tdown - tup lt const.minwidth)
    let npulse = npulse + 1
  end

  * references
  if const.run eq 0
    meas tran ts when v(clk)=$&const.vh rise=1
    meas tran ti when v(xapg.idle)=$&const.vh rise=1 td=$&ts
    let const.dclk = ts - 2n
    let const.dstart = ti - ts
    let const.starter_compares = rise50
  end
  if const.run eq 1
    meas tran c1r when v(cmpclk)=$&const.vh rise=1
    meas tran c1f when v(cmpclk)=$&const.vh fall=1
    meas tran c2r when v(cmpclk)=$&const.vh rise=2
    meas tran c2f when v(cmpclk)=$&const.vh fall=2
    meas tran c3r when v(cmpclk)=$&const.vh rise=3
    meas tran c3f when v(cmpclk)=$&const.vh fall=3
    meas tran hsr when v(hson)=$&const.vh rise=1
    meas tran hsf when v(hson)=$&const.vh fall=1
    meas tran lsr when v(lson)=$&const.vh rise=1
    meas tran lsf when v(lson)=$&const.vh fall=1
    meas tran prr when v(pacerun)=$&const.vh rise=1
    meas tran per when v(paceend)=$&const.vh rise=1
    meas tran tiburst when v(xapg.idle)=$&const.vh rise=1 td=$&c3r
    let const.c1r = c1r
    let const.c1f = c1f
    let const.c2r = c2r
    let const.c2f = c2f
    let const.c3r = c3r
    let const.c3f = c3f
    let const.hsr = hsr
    let const.hsf = hsf
    let const.lsr = lsr
    let const.lsf = lsf
    let const.prr = prr
    let const.per = per
    let const.tiburst = tiburst
    let const.burst_compares = rise50
  end

  * the burst's edges, none of which may start a comparison
  if const.run eq 2
    let const.phase_faults = const.phase_faults + abs(rise50 - const.burst_compares)
    let const.phases = const.phases + length(const.burst_anchor)
  end

  * an edge around the idle level, after a comparison that the starter edge began
  if const.kind ge 1
    meas tran ts when v(clk)=$&const.vh rise=1
    meas tran te when v(clk)=$&const.vh rise=2
    meas tran ti when v(xapg.idle)=$&const.vh rise=1 td=$&ts
    let after = rise50 - const.starter_compares
    let measured = te - ti
    let const.phase_faults = const.phase_faults + (measured lt -const.band and after ne 0)
    let const.phase_faults = const.phase_faults + (measured gt const.band and after ne 1)
    let const.phase_faults = const.phase_faults + (after lt 0) + (after gt 1)
    let const.phases = const.phases + 1
    if after eq 1
      if const.offset lt const.bisect_high
        let const.bisect_high = const.offset
      end
    else
      if const.offset gt const.bisect_low
        let const.bisect_low = const.offset
      end
    end
    if const.kind eq 2
      let const.decision_ps = 1e12*measured
    end
  end
  let const.run = const.run + 1
end

setplot const
let sweep_faults = phase_faults + runts
print starter_compares burst_compares decision_ps
print sweep_faults phase_faults runts phases
.endc
.end
