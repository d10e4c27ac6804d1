bias start-up after a supply ramp and after power-down
.include cir/bias_core.sp
.include cir/bias.sp
.include cir/ctdet.sp

* vddl ramps from 0 to vdd in 10 us, through 1 ohm with 100 nF
vsup vsup_src 0 pwl(0 0 10u {vdd})
rsup vsup_src vddl 1
csup vddl 0 100n
vbias vddl vddl_bias 0

* power-down low through the ramp, high from 60 us to 100 us
vpdin pdin 0 pwl(0 0 60u 0 60.005u {vdd} 100u {vdd} 100.005u 0)
xpdbuf pd pdin vddl 0 sg13g2_buf_1

xbias vddl_bias 0 pd nb pb biasok bias

* load: the detector at trim code 7, vout above its threshold
vref vref_src 0 0.8
rref vref_src vref 1k
cref vref 0 10p
vout vout_src 0 0.85
rout vout_src vout 1
xdet vddl 0 pd vout vref nb pb vddl vddl vddl 0 det ctdet
xdetload det_buf det vddl 0 sg13g2_buf_1

* biasok drives the reset of the logic, one cell input
xokload ok_buf biasok vddl 0 sg13g2_buf_1

.control
save v(vddl) v(pd) v(biasok) i(vbias) @n.xbias.xcore.xm4.nsg13_lv_pmos[ids] @n.xdet.xtail.nsg13_lv_nmos[ids]
tran 10n 160u 0 50n
meas tran vdd_run find v(vddl) at=50u
let half = vdd_run/2
let core = @n.xbias.xcore.xm4.nsg13_lv_pmos[ids]
let tail = @n.xdet.xtail.nsg13_lv_nmos[ids]

* final values long after each event
meas tran core1 avg core from=50u to=60u
meas tran tail1 avg tail from=50u to=60u
meas tran core2 avg core from=150u to=160u
meas tran tail2 avg tail from=150u to=160u
let ibias = 0
meas tran ibias avg i(vbias) from=50u to=60u
let ipd = 0
meas tran ipd avg i(vbias) from=80u to=100u

* power-down edge at the pin
let tpd = -1
meas tran tpd when v(pd)=half fall=1 from=90u

* settling: last exit from a 10% band around the final value
let worst = 0
let failed = 0
foreach leg core tail
  foreach event 1 2
    let final = {$leg}{$event}
    if final < 1e-10
      let failed = 1
    end
    if $event = 1
      let tstart = 0
      let tfrom = 0
      let tto = 60e-6
    else
      let tstart = tpd
      let tfrom = 100e-6
      let tto = 160e-6
    end
    let lo = 0.9*final
    let hi = 1.1*final
    let tlo = -1
    let thi = -1
    meas tran tlo when $leg=lo cross=LAST from=$&tfrom to=$&tto
    meas tran thi when $leg=hi cross=LAST from=$&tfrom to=$&tto
    let tset = tlo
    if thi > tset
      let tset = thi
    end
    if tset < 0
      let failed = 1
    end
    let tset_us = (tset - tstart)*1e6
    echo "settle_{$leg}{$event}_us = $&tset_us"
    if tset_us > worst
      let worst = tset_us
    end
  end
end

* biasok rising edges
let tok1 = -1
meas tran tok1 when v(biasok)=half rise=1 from=0 to=60u
let tok2 = -1
meas tran tok2 when v(biasok)=half rise=1 from=100u to=160u
let tok1_us = tok1*1e6
let tok2_us = (tok2 - tpd)*1e6
echo "biasok_ramp_us = $&tok1_us"
echo "biasok_pd_us = $&tok2_us"
if tok1 < 0
  let failed = 1
end
if tok2 < 0
  let failed = 1
end
if tpd < 0
  let failed = 1
end
if tok1_us > worst
  let worst = tok1_us
end
if tok2_us > worst
  let worst = tok2_us
end

let ibias_na = ibias*1e9
let ipd_pa = ipd*1e12
echo "ibias_na = $&ibias_na"
echo "ipd_pa = $&ipd_pa"
if failed = 0
  echo "startup_us = $&worst"
else
  echo "startup_us: not measured, the reference or biasok did not come up"
end
.endc
.end
