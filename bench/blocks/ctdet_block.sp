ctdet block bench: bias and ctdet, guard band, delay and current
.include cir/bias_core.sp
.include cir/bias.sp
.include cir/ctdet.sp

* trim code 7 unless altered
.param g0=1 g1=1 g2=1 g3=0

* supplies, block supply kept apart from the cell drivers
vsup vsup_src 0 {vdd}
rsup vsup_src vddl 1
csup vddl 0 100n
vdig vdig 0 {vdd}

* power-down low at 5 us, high again at 290 us
vpdin pdin 0 pwl(0 {vdd} 5u {vdd} 5.005u 0 290u 0 290.005u {vdd})
xpdbuf pd pdin vdig 0 sg13g2_buf_1

* step ceiling over PD's rise at 290 us: a corner every 0.5 ns for 20 ns, each a breakpoint, as the
* converter benches' governor gives, so that the PD buffer's rising edge is not entered with a long step
vcomb comb 0 pwl(0 0 289999.0n 0 289999.5n 0.001 290000.0n 0 290000.5n 0.001 290001.0n 0 290001.5n 0.001 290002.0n 0 290002.5n 0.001 290003.0n 0 290003.5n 0.001 290004.0n 0 290004.5n 0.001 290005.0n 0 290005.5n 0.001 290006.0n 0 290006.5n 0.001 290007.0n 0 290007.5n 0.001 290008.0n 0 290008.5n 0.001 290009.0n 0 290009.5n 0.001 290010.0n 0 290010.5n 0.001 290011.0n 0 290011.5n 0.001 290012.0n 0 290012.5n 0.001 290013.0n 0 290013.5n 0.001 290014.0n 0 290014.5n 0.001 290015.0n 0 290015.5n 0.001 290016.0n 0 290016.5n 0.001 290017.0n 0 290017.5n 0.001 290018.0n 0 290018.5n 0.001)
rcomb comb 0 1k

* trim pins
vg0 g0 0 {g0*vdd}
vg1 g1 0 {g1*vdd}
vg2 g2 0 {g2*vdd}
vg3 g3 0 {g3*vdd}

* reference pin, 1 kohm source with 10 pF at the pin
vref vref_src 0 0.8
rref vref_src vref 1k
cref vref 0 10p

* output rail: slow ramp 1 mV/us from 80 us, recovery, then 10 mV/us from 260 us
vout vout_src 0 pwl(0 0.85 80u 0.85 230u 0.70 235u 0.85 260u 0.85 280u 0.65)
rout vout_src vout 1

xbias vddl 0 pd nb pb biasok bias
xdet vddl 0 pd vout vref nb pb g0 g1 g2 g3 det ctdet

* det drives one cell input
xdetload det_buf det vdig 0 sg13g2_buf_1

.control
save v(det) v(vout) v(vref) v(vdig) i(vsup)
foreach code 0 15 7
  let b0 = $code % 2
  let b1 = floor($code/2) % 2
  let b2 = floor($code/4) % 2
  let b3 = floor($code/8) % 2
  alterparam g0 = $&b0
  alterparam g1 = $&b1
  alterparam g2 = $&b2
  alterparam g3 = $&b3
  reset
  tran 10n 300u 0 50n
  meas tran vdd_run find v(vdig) at=1u
  let half = vdd_run/2

  * current after start-up, vout above the threshold
  let isup = -1
  meas tran isup avg i(vsup) from=60u to=80u
  let i_na = -isup*1e9

  * det must stay low through the wake-up and high only on a real trip
  let wake_max = -1
  meas tran wake_max max v(det) from=5u to=80u
  let pd_max = -1
  meas tran pd_max max v(det) from=291u to=300u

  * guard band on the slow ramp
  let tslow = -1
  meas tran tslow when v(det)=half rise=1 from=80u to=230u
  let guard = -1
  if tslow > 0
    meas tran vdiff find v(vref) at=tslow
    meas tran vo find v(vout) at=tslow
    let guard = (vdiff - vo)*1e3
  end

  * delay on the fast ramp, from the crossing of the slow-ramp threshold
  let delay = -1
  if guard > 0
    let vth = 0.8 - guard*1e-3
    let tcross = -1
    meas tran tcross when v(vout)=vth fall=1 from=260u to=280u
    let tfast = -1
    meas tran tfast when v(det)=half rise=1 from=260u to=290u
    if tcross > 0
      if tfast > 0
        let delay = (tfast - tcross)*1e6
      end
    end
  end

  if guard > 0
    echo "guard_c$code = $&guard"
  else
    echo "guard_c$code: no trip on the slow ramp"
  end
  if delay > 0
    echo "delay_c$code = $&delay"
  end
  if $code = 7
    if isup < 0
      echo "i_na = $&i_na"
    end
    if delay > 0
      echo "delay_us = $&delay"
    else
      echo "delay_us: no trip on the fast ramp"
    end
    if wake_max > -1
      echo "wake_det_max_v = $&wake_max"
    end
    if pd_max > -1
      echo "pd_det_max_v = $&pd_max"
    end
  end
  destroy all
end
.endc
.end
