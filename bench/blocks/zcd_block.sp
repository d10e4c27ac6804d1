zcd block bench: a long and a short low-side pulse, trip currents and lv device voltages

.param i0={35m+(vin-1.5)*22m}
.param ron=0.3
.param slope=0.17e6

* half pulse of wake at vin 1.5 V, the same at every corner
.param ishort=12.6m
.param slopeshort=0.213e6

* supplies; the enable cell has its own
vddl vddl 0 {vdd}
vcelldd celldd 0 {vdd}
vvin vin 0 {vin}

* switch node: high side on, dead time, low-side conduction from -i0*ron rising at slope*ron
* toward 0 and slightly past it, dead time, then the dcm ring settling at vout
* the short pulse starts 1 us later after a 191 ns high side, and its low side is held
* 100 ns past zero to catch a late trip
.param tls=304n
.param tzero={tls+i0/slope}
.param tlsshort=1304n
.param tzeroshort={tlsshort+ishort/slopeshort}
vlx lxsrc 0 pwl(0 0.8 100n 0.8 101n {vin} 300n {vin} 301n -0.7 303n -0.7 304n {-i0*ron}
+ {tzero+20n} {20n*slope*ron} {tzero+21n} -0.7 {tzero+24n} -0.7 {tzero+25n} 0.8 {tzero+200n} 0.8
+ 1108n 0.8 1109n {vin} 1300n {vin} 1301n -0.7 1303n -0.7 1304n {-ishort*ron}
+ {tzeroshort+100n} {100n*slopeshort*ron} {tzeroshort+101n} -0.7 {tzeroshort+104n} -0.7 {tzeroshort+105n} 0.8)
rlx lxsrc lx 0.1

* low-side gate from its driver, 3 ns edges; it falls late so that a late trip is still seen
vgls glssrc 0 pwl(0 0 301n 0 304n {vin} {tzero+16n} {vin} {tzero+19n} 0
+ 1301n 0 1304n {vin} {tzeroshort+96n} {vin} {tzeroshort+99n} 0)
rgls glssrc gls 10

* enable through a standard cell, from the end of the high side until the low side is released
ven enin 0 pwl(0 0 299n 0 301n {vdd} {tzero+14n} {vdd} {tzero+16n} 0
+ 1299n 0 1301n {vdd} {tzeroshort+94n} {vdd} {tzeroshort+96n} 0)
xenbuf en enin celldd 0 sg13g2_buf_1

x1 vddl vin 0 lx gls en zcd zcd

* one standard-cell input
czcd zcd 0 5f

.csparam vddc={vdd} ronc={ron} tzeroc={tzero} tzeroshortc={tzeroshort}

.control
save v(lx) v(zcd) v(en) v(gls) i(vddl) v(vddl) v(x1.bd) v(x1.bdin) v(x1.bsw) v(x1.clamp) v(x1.comp) v(x1.d1) v(x1.enb) v(x1.g) v(x1.glson) v(x1.gn) v(x1.kk) v(x1.o2) v(x1.pb) v(x1.rdb) v(x1.ready) v(x1.rlin) v(x1.sab) v(x1.sas) v(x1.vs) v(x1.zb) v(x1.zs1) v(x1.zs2)
tran 0.05n 1600n 0 0.5n
let vh = vddc/2
meas tran tz when v(zcd)=vh rise=1
meas tran vlx_trip find v(lx) at=tz
meas tran tzshort when v(zcd)=vh rise=1 td=1100n
meas tran vlx_trip_short find v(lx) at=tzshort
meas tran zcd_early max v(zcd) from=0 to=330n
meas tran ien avg i(vddl) from=330n to=500n
meas tran ioff avg i(vddl) from=900n to=1000n
meas tran vs_max max v(x1.vs) from=0 to=1000n
meas tran vs_min min v(x1.vs) from=0 to=1000n
let trip_ma = -1000*vlx_trip/ronc
let trip_lead_ns = 1e9*(tzeroc - tz)
let trip_short_ma = -1000*vlx_trip_short/ronc
let trip_short_lead_ns = 1e9*(tzeroshortc - tzshort)
let zcd_blank_v = zcd_early
let i_en_ua = -1e6*ien
let i_off_na = -1e9*ioff
let vs_max_mv = 1000*vs_max
let vs_min_mv = 1000*vs_min

* every lv device as drain, gate, source and bulk
set terminals = ( )
set terminals = ( $terminals x1.gn zero vddl vddl  x1.glson x1.gn vddl vddl  x1.glson x1.gn zero zero )
set terminals = ( $terminals x1.sab en vddl vddl  x1.sab x1.glson vddl vddl  x1.sab x1.glson x1.sas zero  x1.sas en zero zero )
set terminals = ( $terminals x1.rlin x1.sab vddl vddl  x1.rlin x1.sab zero zero  x1.clamp x1.rlin vddl vddl )
set terminals = ( $terminals x1.bdin x1.sab vddl vddl  x1.bdin x1.sab zero zero  x1.rdb x1.bd vddl vddl  x1.rdb x1.bd zero zero )
set terminals = ( $terminals x1.pb x1.pb vddl vddl  x1.pb en vddl vddl )
set terminals = ( $terminals x1.d1 x1.pb vddl vddl  x1.g x1.pb vddl vddl  x1.d1 x1.g x1.vs zero  x1.g x1.g zero zero )
set terminals = ( $terminals x1.enb en vddl vddl  x1.enb en zero zero  x1.kk x1.rlin vddl vddl  x1.g x1.enb x1.kk vddl )
set terminals = ( $terminals x1.o2 x1.d1 zero zero  x1.o2 x1.pb vddl vddl  x1.o2 x1.clamp zero zero  x1.comp x1.o2 vddl vddl )
set terminals = ( $terminals x1.comp x1.o2 zero zero )
set terminals = ( $terminals x1.zb x1.comp vddl vddl  x1.zb x1.ready vddl vddl  x1.zb en vddl vddl  x1.zb x1.comp x1.zs1 zero )
set terminals = ( $terminals x1.zs1 x1.ready x1.zs2 zero  x1.zs2 en zero zero  x1.ready x1.rdb vddl vddl  x1.ready x1.rdb zero zero )
set terminals = ( $terminals zcd x1.zb vddl vddl  zcd x1.zb zero zero )

* widest span between two terminals of one device
let zero = 0*time
let lv_max_v = 0
let first = 1
while first < $#terminals
  let m = first
  while m < first + 3
    let n = m + 1
    while n < first + 4
      let span = vecmax(abs(v($terminals[$&m]) - v($terminals[$&n])))
      if span > lv_max_v
        let lv_max_v = span
      end
      let n = n + 1
    end
    let m = m + 1
  end
  let first = first + 4
end

print trip_ma trip_lead_ns zcd_blank_v
print trip_short_ma trip_short_lead_ns
print lv_max_v vs_max_mv vs_min_mv
print i_en_ua i_off_na
.endc
.end
