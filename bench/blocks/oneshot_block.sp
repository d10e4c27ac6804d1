oneshot block bench: on-time at three codes and after a 5 ns reset

.param code_a=4 code_b=19 code_c=40

* the cells driving the pins have their own supply, so that the block current is seen alone
vddl vddl 0 {vdd}
vcelldd celldd 0 {vdd}

* run through a standard cell; the last low time is 5 ns
vrun runin 0 pwl(0 0 100n 0 102n {vdd} 300n {vdd} 302n 0 500n 0 502n {vdd} 900n {vdd} 902n 0
+ 1000n 0 1002n {vdd} 1600n {vdd} 1602n 0 1605n 0 1607n {vdd} 2200n {vdd} 2202n 0)
xrunbuf run runin celldd 0 sg13g2_buf_1

* code pins, each from a standard cell
vc0 cin0 0 pwl(0 {vdd*(floor(code_a/1)-2*floor(code_a/2))} 350n {vdd*(floor(code_a/1)-2*floor(code_a/2))} 352n {vdd*(floor(code_b/1)-2*floor(code_b/2))} 950n {vdd*(floor(code_b/1)-2*floor(code_b/2))} 952n {vdd*(floor(code_c/1)-2*floor(code_c/2))})
xcb0 c0 cin0 celldd 0 sg13g2_buf_1
vc1 cin1 0 pwl(0 {vdd*(floor(code_a/2)-2*floor(code_a/4))} 350n {vdd*(floor(code_a/2)-2*floor(code_a/4))} 352n {vdd*(floor(code_b/2)-2*floor(code_b/4))} 950n {vdd*(floor(code_b/2)-2*floor(code_b/4))} 952n {vdd*(floor(code_c/2)-2*floor(code_c/4))})
xcb1 c1 cin1 celldd 0 sg13g2_buf_1
vc2 cin2 0 pwl(0 {vdd*(floor(code_a/4)-2*floor(code_a/8))} 350n {vdd*(floor(code_a/4)-2*floor(code_a/8))} 352n {vdd*(floor(code_b/4)-2*floor(code_b/8))} 950n {vdd*(floor(code_b/4)-2*floor(code_b/8))} 952n {vdd*(floor(code_c/4)-2*floor(code_c/8))})
xcb2 c2 cin2 celldd 0 sg13g2_buf_1
vc3 cin3 0 pwl(0 {vdd*(floor(code_a/8)-2*floor(code_a/16))} 350n {vdd*(floor(code_a/8)-2*floor(code_a/16))} 352n {vdd*(floor(code_b/8)-2*floor(code_b/16))} 950n {vdd*(floor(code_b/8)-2*floor(code_b/16))} 952n {vdd*(floor(code_c/8)-2*floor(code_c/16))})
xcb3 c3 cin3 celldd 0 sg13g2_buf_1
vc4 cin4 0 pwl(0 {vdd*(floor(code_a/16)-2*floor(code_a/32))} 350n {vdd*(floor(code_a/16)-2*floor(code_a/32))} 352n {vdd*(floor(code_b/16)-2*floor(code_b/32))} 950n {vdd*(floor(code_b/16)-2*floor(code_b/32))} 952n {vdd*(floor(code_c/16)-2*floor(code_c/32))})
xcb4 c4 cin4 celldd 0 sg13g2_buf_1
vc5 cin5 0 pwl(0 {vdd*(floor(code_a/32)-2*floor(code_a/64))} 350n {vdd*(floor(code_a/32)-2*floor(code_a/64))} 352n {vdd*(floor(code_b/32)-2*floor(code_b/64))} 950n {vdd*(floor(code_b/32)-2*floor(code_b/64))} 952n {vdd*(floor(code_c/32)-2*floor(code_c/64))})
xcb5 c5 cin5 celldd 0 sg13g2_buf_1

xdut vddl 0 run c0 c1 c2 c3 c4 c5 end oneshot

* next stage, one standard-cell input
cend end 0 5f

.csparam vddc={vdd} ca={code_a} cb={code_b} cc={code_c}

.control
save v(run) v(end) v(xdut.ramp) i(vddl)
tran 0.05n 2700n 0 0.5n
let vh = vddc/2
meas tran ta trig v(run) val=vh rise=1 targ v(end) val=vh rise=1
meas tran tb trig v(run) val=vh rise=2 targ v(end) val=vh rise=2
meas tran tc trig v(run) val=vh rise=3 targ v(end) val=vh rise=3
meas tran tr trig v(run) val=vh rise=4 targ v(end) val=vh rise=4
meas tran tfall trig v(run) val=vh fall=3 targ v(end) val=vh fall=3
meas tran vramp_reset find v(xdut.ramp) at=1605n
meas tran irun avg i(vddl) from=1010n to=1400n
meas tran ioff avg i(vddl) from=2600n to=2700n
let ton_c4_ns = 1e9*ta
let ton_c19_ns = 1e9*tb
let ton_c40_ns = 1e9*tc
let ton_retrig_ns = 1e9*tr
let err_c4_pct = 100*(ta/((ca+1)*10e-9)-1)
let err_c19_pct = 100*(tb/((cb+1)*10e-9)-1)
let err_c40_pct = 100*(tc/((cc+1)*10e-9)-1)
let err_retrig_pct = 100*(tr/((cc+1)*10e-9)-1)
let end_fall_ns = 1e9*tfall
let ramp_reset_mv = 1000*vramp_reset
let i_run_ua = -1e6*irun
let i_off_na = -1e9*ioff
print ton_c4_ns ton_c19_ns ton_c40_ns ton_retrig_ns
print err_c4_pct err_c19_pct err_c40_pct err_retrig_pct
print end_fall_ns ramp_reset_mv i_run_ua i_off_na
.endc
.end
