zcd block bench: one low-side pulse, trip current and lv device voltages

.param i0={35m+(vin-1.5)*22m}
.param ron=0.3
.param slope=0.17e6

* supplies; the enable cell has its own
vddl vddl 0 {vdd}
vcelldd celldd 0 {vdd}
vvin vin 0 {vin}

* switch node: high side on, dead time, low-side conduction from -i0*ron rising at slope*ron
* toward 0 and slightly past it, dead time, then the dcm ring settling at vout
.param tls=304n
.param tzero={tls+i0/slope}
vlx lxsrc 0 pwl(0 0.8 100n 0.8 101n {vin} 300n {vin} 301n -0.7 303n -0.7 304n {-i0*ron}
+ {tzero+20n} {20n*slope*ron} {tzero+21n} -0.7 {tzero+24n} -0.7 {tzero+25n} 0.8 {tzero+200n} 0.8)
rlx lxsrc lx 0.1

* low-side gate from its driver, 3 ns edges; it falls late so that a late trip is still seen
vgls glssrc 0 pwl(0 0 301n 0 304n {vin} {tzero+16n} {vin} {tzero+19n} 0)
rgls glssrc gls 10

* enable through a standard cell, from the end of the high side until the low side is released
ven enin 0 pwl(0 0 299n 0 301n {vdd} {tzero+14n} {vdd} {tzero+16n} 0)
xenbuf en enin celldd 0 sg13g2_buf_1

x1 vddl vin 0 lx gls en zcd zcd

* one standard-cell input
czcd zcd 0 5f

.csparam vddc={vdd} ronc={ron} tzeroc={tzero}

.control
save v(lx) v(zcd) v(en) v(gls) i(vddl) v(vddl) v(x1.bd) v(x1.bdin) v(x1.bsw) v(x1.clamp) v(x1.comp) v(x1.d1) v(x1.enb) v(x1.g) v(x1.glson) v(x1.gn) v(x1.kk) v(x1.o2) v(x1.pb) v(x1.rdb) v(x1.ready) v(x1.rlin) v(x1.sab) v(x1.sas) v(x1.vs) v(x1.zb) v(x1.zs1) v(x1.zs2)
tran 0.05n 1000n 0 0.5n
let vh = vddc/2
meas tran tz when v(zcd)=vh rise=1
meas tran vlx_trip find v(lx) at=tz
meas tran zcd_early max v(zcd) from=0 to=330n
meas tran ien avg i(vddl) from=330n to=500n
meas tran ioff avg i(vddl) from=900n to=1000n
meas tran vs_max max v(x1.vs) from=0 to=1000n
meas tran vs_min min v(x1.vs) from=0 to=1000n
let trip_ma = -1000*vlx_trip/ronc
let trip_lead_ns = 1e9*(tzeroc - tz)
let zcd_blank_v = zcd_early
let i_en_ua = -1e6*ien
let i_off_na = -1e9*ioff
let vs_max_mv = 1000*vs_max
let vs_min_mv = 1000*vs_min
let lv_max_v = 0
let pair = vecmax(abs(0-v(en)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(0-v(vddl)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(0-v(x1.bd)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(0-v(x1.bdin)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(0-v(x1.bsw)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(0-v(x1.clamp)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(0-v(x1.comp)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(0-v(x1.d1)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(0-v(x1.enb)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(0-v(x1.g)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(0-v(x1.glson)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(0-v(x1.gn)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(0-v(x1.o2)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(0-v(x1.rdb)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(0-v(x1.ready)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(0-v(x1.rlin)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(0-v(x1.sab)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(0-v(x1.sas)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(0-v(x1.vs)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(0-v(x1.zb)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(0-v(x1.zs1)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(0-v(x1.zs2)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(0-v(zcd)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(en)-v(vddl)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(en)-v(x1.bsw)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(en)-v(x1.enb)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(en)-v(x1.pb)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(en)-v(x1.sab)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(en)-v(x1.sas)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(en)-v(x1.zb)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(en)-v(x1.zs2)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(vddl)-v(x1.bd)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(vddl)-v(x1.bdin)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(vddl)-v(x1.clamp)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(vddl)-v(x1.comp)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(vddl)-v(x1.d1)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(vddl)-v(x1.enb)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(vddl)-v(x1.g)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(vddl)-v(x1.glson)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(vddl)-v(x1.gn)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(vddl)-v(x1.kk)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(vddl)-v(x1.o2)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(vddl)-v(x1.pb)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(vddl)-v(x1.rdb)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(vddl)-v(x1.ready)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(vddl)-v(x1.rlin)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(vddl)-v(x1.sab)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(vddl)-v(x1.zb)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(vddl)-v(zcd)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(x1.bd)-v(x1.rdb)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(x1.bd)-v(x1.sab)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(x1.bdin)-v(x1.sab)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(x1.clamp)-v(x1.rlin)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(x1.clamp)-v(x1.vs)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(x1.comp)-v(x1.o2)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(x1.comp)-v(x1.zb)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(x1.comp)-v(x1.zs1)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(x1.d1)-v(x1.g)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(x1.d1)-v(x1.o2)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(x1.d1)-v(x1.pb)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(x1.d1)-v(x1.vs)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(x1.enb)-v(x1.kk)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(x1.g)-v(x1.kk)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(x1.g)-v(x1.pb)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(x1.g)-v(x1.ready)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(x1.g)-v(x1.vs)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(x1.glson)-v(x1.gn)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(x1.glson)-v(x1.sab)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(x1.glson)-v(x1.sas)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(x1.kk)-v(x1.ready)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(x1.o2)-v(x1.pb)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(x1.rdb)-v(x1.ready)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(x1.ready)-v(x1.zb)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(x1.ready)-v(x1.zs1)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(x1.ready)-v(x1.zs2)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(x1.rlin)-v(x1.sab)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(x1.sab)-v(x1.sas)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(x1.zb)-v(x1.zs1)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(x1.zb)-v(zcd)))
if pair > lv_max_v
  let lv_max_v = pair
end
let pair = vecmax(abs(v(x1.zs1)-v(x1.zs2)))
if pair > lv_max_v
  let lv_max_v = pair
end
print trip_ma trip_lead_ns zcd_blank_v
print lv_max_v vs_max_mv vs_min_mv
print i_en_ua i_off_na
.endc
.end
