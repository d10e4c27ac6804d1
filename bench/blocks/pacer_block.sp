pacer block bench: delay from run, restart after a 20 ns low, current while running and idle

* the cell driving run has its own supply, so that the block current is seen alone
vddl vddl 0 {vdd}
vcelldd celldd 0 {vdd}

* run through a standard cell, high well past end, then low for 20 ns
vrun runin 0 pwl(0 0 100n 0 102n {vdd} 1700n {vdd} 1702n 0 1722n 0 1724n {vdd} 3300n {vdd} 3302n 0)
xrunbuf run runin celldd 0 sg13g2_buf_1

xdut vddl 0 run end pacer

* next stage, one standard-cell input
cend end 0 5f

.csparam vddc={vdd}

.control
save v(run) v(end) i(vddl)
tran 1n 4500n 0 5n
let vh = vddc/2
meas tran t1 trig v(run) val=vh rise=1 targ v(end) val=vh rise=1
meas tran t2 trig v(run) val=vh rise=2 targ v(end) val=vh rise=2
meas tran tfall trig v(run) val=vh fall=1 targ v(end) val=vh fall=1
meas tran trun when v(run)=vh rise=1
meas tran tend when v(end)=vh rise=1
meas tran irun avg i(vddl) from=$&trun to=$&tend
meas tran ioff avg i(vddl) from=4000n to=4500n
let delay_us = 1e6*t1
let delay2_us = 1e6*t2
let i_run_ua = -1e6*irun
let i_off_na = -1e9*ioff
let end_fall_ns = 1e9*tfall
print delay_us delay2_us
print i_run_ua i_off_na end_fall_ns
.endc
.end
