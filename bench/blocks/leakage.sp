power stage leakage, both switches off

* supplies; the input cells have their own vddl so that only the level shifters count
vvin vin 0 {vin}
vvddl vddl 0 {vdd}
vcells vddl_cells 0 {vdd}

* both commands held low
vcmd cmd 0 0
xbhs hs_on cmd vddl_cells 0 sg13g2_buf_1
xbls ls_on cmd vddl_cells 0 sg13g2_buf_1

xlvhs vddl vin 0 hs_on hs_in lvshift
xlvls vddl vin 0 ls_on ls_in lvshift
xhs vin 0 hs_in gls ghs hs_drv
xls vin 0 ls_in ghs gls ls_drv
xsw vin 0 lx ghs gls pswitch

* lx held at the output voltage through the winding resistance
rwind lx lx_s 0.5
vlx lx_s 0 0.8

.control
save i(vvin) i(vvddl)
tran 10n 20u
meas tran ivin avg i(vvin) from=15u to=20u
meas tran ivddl avg i(vvddl) from=15u to=20u
let ileak_vin_na = -ivin*1e9
let ileak_vddl_na = -ivddl*1e9
print ileak_vin_na
print ileak_vddl_na
.endc
.end
