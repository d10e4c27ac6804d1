powerdown: PD rises inside a high-side pulse of a 5 mA burst, then DVS toggles
.include build/mc/mc_gates.sp
.param vref = 0.8
.param clk_delay = 2u
.param supply_ramp = 10u
.param t_release = 12u
.param rail_start = {vref + 0.002}
.include bench/converter.sp

vvref vrefsrc 0 {vref}
vdvs dvssrc 0 pulse(0 {vdd} 100u 3n 3n 10u 20u)

* PD, SoC side: high until the release, then from a trigger that, once armed at 34 us, clocks a
* flop on the next rising LX edge through a 60 ns delay, so PD rises inside that high-side pulse
vtrg vtrg 0 {vdd}
vpdrel pdrel 0 pwl(0 {vdd} {t_release} {vdd} {t_release + 3n} 0)
xpdor pdsrc pdrel pdff vtrg 0 sg13g2_or2_1
blxhigh lxhigh 0 v = v(vtrg)*0.5*(1 + tanh((v(lx) - 0.5*(v(vout) + v(vin)))/0.02))
xlxbuf lxedge lxhigh vtrg 0 sg13g2_buf_1
rdelay lxedge trigrc 20k
cdelay trigrc 0 3p
xtrigb trigd trigrc vtrg 0 sg13g2_buf_1
varm armsrc 0 pwl(0 0 34u 0 34.01u {vdd})
xarm armed armsrc vtrg 0 sg13g2_buf_1
xpdff pdff pdffn trigd armed resetb vtrg 0 sg13g2_dfrbp_1
vresetb resetb 0 pwl(0 0 1u 0 1.01u {vdd})

* load: 10 uA, a 5 mA burst from 30 to 40 us with 100 ns edges, stopping at 0 V
vburst burst 0 pwl(0 0 30u 0 30.1u 1 40u 1 40.1u 0)
bload load 0 i = (10u + 5m*v(burst))*min(1, max(0, v(load)/50m))

* governor windows over the DVS edges, the trigger's reset release and its arming edge, as each
* switches cells of the trigger; PD itself follows a governed pulse
vgevtd gevtd 0 pulse(0 1 {100u - 2n} 0.1n 0.1n 100n 10u)
vgevta gevta 0 pwl(0 0 0.998u 0 0.9981u 1 1.05u 1 1.0501u 0 33.998u 0 33.9981u 1 34.05u 1 34.0501u 0)
bgbench gbench 0 v = max(v(gevtd), v(gevta))

.control
save i(vvin) i(vvddl) v(pd) v(vsoc) v(xdut.hson) v(vout)
* to 150 us after the latest PD the trigger allows, steps of at most 70 ns between governed events
tran 10n 200u 0 70n
rusage time
meas tran vdd_run find v(vsoc) at=20u
let half = vdd_run/2
* PD is high from the start until its release at 12 us, so the trigger's rise is the first after 13 us
meas tran tpd when v(pd)=$&half rise=1 from=13u
meas tran hs_at_pd find v(xdut.hson) when v(pd)=$&half rise=1 from=13u
let tafter = tpd + 300e-9
let tfrom = tpd + 50e-6
let tto = tpd + 150e-6
meas tran hs_after max v(xdut.hson) from=$&tafter to=$&tto
meas tran vout_end find v(vout) at=$&tto
if hs_at_pd < half
  echo "Error: PD did not rise inside a high-side pulse"
else
  if hs_after > half
    echo "Error: a high-side pulse followed PD"
  else
    meas tran ipd_vin avg i(vvin) from=$&tfrom to=$&tto
    meas tran ipd_vddl avg i(vvddl) from=$&tfrom to=$&tto
    let ipd_na = -(ipd_vin + ipd_vddl)*1e9
    let ipd_vin_na = -ipd_vin*1e9
    let ipd_vddl_na = -ipd_vddl*1e9
    let pd_at_us = tpd*1e6
    print ipd_na ipd_vin_na ipd_vddl_na pd_at_us vout_end
  end
end
.endc
.end
