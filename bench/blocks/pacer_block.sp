pacer block bench: delay from run, restart after a 20 ns low, current while running and idle

* the cell driving run has its own supply, so that the block current is seen alone
vddl vddl 0 {vdd}
vcelldd celldd 0 {vdd}

* run through a standard cell, high well past end, then low for 20 ns
vrun runin 0 pwl(0 0 100n 0 102n {vdd} 2700n {vdd} 2702n 0 2722n 0 2724n {vdd} 5300n {vdd} 5302n 0)
xrunbuf run runin celldd 0 sg13g2_buf_1

xdut vddl 0 run end pacer

* next stage, one standard-cell input
cend end 0 5f

.csparam vddc={vdd}

.control
save v(run) v(end) i(vddl) v(xdut.below) v(xdut.above)
tran 1n 10u 0 5n
let vh = vddc/2
meas tran t1 trig v(run) val=vh rise=1 targ v(end) val=vh rise=1
meas tran t2 trig v(run) val=vh rise=2 targ v(end) val=vh rise=2
meas tran tfall trig v(run) val=vh fall=1 targ v(end) val=vh fall=1
meas tran trun when v(run)=vh rise=1
meas tran tend when v(end)=vh rise=1
meas tran irun avg i(vddl) from=$&trun to=$&tend

* idle after the nodes left floating by the run have settled
meas tran ioff avg i(vddl) from=9u to=10u

* the stretches the converter benches' step governor ticks coarse (below 20 mV under vddl)
* and fine (above over 20 mV), up to end
let vdroop = vddc - 0.02
meas tran tbelow when v(xdut.below)=vdroop fall=1
meas tran tabove when v(xdut.above)=0.02 rise=1

let delay_us = 1e6*t1
let delay2_us = 1e6*t2
let i_run_ua = -1e6*irun
let i_off_na = -1e9*ioff
let end_fall_ns = 1e9*tfall
let coarse_ns = 1e9*(tabove - tbelow)
let fine_ns = 1e9*(tend - tabove)
print delay_us delay2_us
print i_run_ua i_off_na end_fall_ns
print coarse_ns fine_ns
.endc
.end
