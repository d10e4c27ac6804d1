level shifter block bench: delays into the low-side driver, VIN current with IN high and low, OUT with VDDL at 0.5 V

vvin vin 0 {vin}
vvddl vddl 0 pwl(0 {vdd} 62u {vdd} 63u 0.5)

* the driver has its own VIN source, so that the shifter's current is seen alone
vdrv vindrv 0 {vin}

* IN from a cell on VDDL: high 1 to 21 us, low to 41 us, high again, then low once VDDL has fallen,
* as the pulse-path clamps hold it
vina ina 0 pwl(0 0 1u 0 1.002u {vdd} 21u {vdd} 21.002u 0 41u 0 41.002u {vdd} 64u {vdd} 64.002u 0)
xinbuf in ina vddl 0 sg13g2_buf_1

xdut vddl vin 0 in out lvshift

* next stage, the low-side driver, whose input is the larger of the two drivers', with the high side held off
xload vindrv 0 out vindrv gls ls_drv

.csparam vddc={vdd}
.csparam vinc={vin}

.control
save v(in) v(out) i(vvin) v(vddl)
tran 1n 80u 0 50n
let vh = vddc/2
let vo = vinc/2

* delays from IN to OUT at half of each supply
meas tran trise trig v(in) val=vh rise=1 targ v(out) val=vo rise=1
meas tran tfall trig v(in) val=vh fall=1 targ v(out) val=vo fall=1

* VIN current once settled, averaged over 15 us for picoamp levels
meas tran ihigh avg i(vvin) from=6u to=21u
meas tran ilow avg i(vvin) from=26u to=41u

* OUT set before VDDL falls, then read 15 us after VDDL reached 0.5 V, and the time it took to
* fall from VDDL passing 0.6 V
meas tran outset find v(out) at=61u
meas tran outlow find v(out) at=78u
meas tran tvddl when v(vddl)=0.6 fall=1
meas tran tout when v(out)=vo fall=1 td=62u

let rise_ns = 1e9*trise
let fall_ns = 1e9*tfall
let ivin_high_na = -1e9*ihigh
let ivin_low_na = -1e9*ilow
let out_set_v = outset
let out_vddl_low_v = outlow
let reset_us = 1e6*(tout - tvddl)
print rise_ns fall_ns
print ivin_high_na ivin_low_na
print out_set_v out_vddl_low_v reset_us
.endc
.end
