power stage block bench, level shifters to switches into the board inductor

* peak current follows the code table, 35 mA at vin 1.5 V to 57 mA at 2.5 V
.param ipk = {35m + 22m*(vin - 1.5)}
.param ton = {ipk*4.7u/(vin - 0.8)}
.param tls = {0.9*ipk*4.7u/0.8}
.param ths = 100n
.param trel = {ths + ton + tls}

* supplies
vvin vin_src 0 {vin}
rvin vin_src vin 0.2
cvin vin 0 1u ic={vin}
vvddl vddl_src 0 {vdd}
rvddl vddl_src vddl 1
cvddl vddl 0 100n ic={vdd}

* sequence: high side for ton, low side until near zero current, then low side off and high side on together
vhs hs_a 0 pwl(0 0 {ths} 0 {ths + 2n} {vdd} {ths + ton} {vdd} {ths + ton + 2n} 0
+ {trel} 0 {trel + 2n} {vdd} {trel + 60n} {vdd} {trel + 62n} 0)
vls ls_a 0 pwl(0 0 {ths + ton} 0 {ths + ton + 2n} {vdd} {trel} {vdd} {trel + 2n} 0)
xbhs hs_on hs_a vddl 0 sg13g2_buf_1
xbls ls_on ls_a vddl 0 sg13g2_buf_1

xlvhs vddl vin 0 hs_on hs_in lvshift
xlvls vddl vin 0 ls_on ls_in lvshift
xhs vin 0 hs_in gls ghs hs_drv
xls vin 0 ls_in ghs gls ls_drv
xsw vin 0 lx ghs gls pswitch

* board: inductor with core loss and winding resistance, output capacitor at 0.8 V
vsense lx lx_s 0
rwind lx_s lx_l 0.5
lout lx_l vout 4.7u ic=0
rcore lx_l vout 890
cout vout vout_c 470n ic=0.8
resr vout_c 0 10m

* replicas of one switch finger for the constant-current threshold, 100 nA x w/l
vrn rn_d 0 0.1
vrng rn_g 0 0
xrn rn_d rn_g 0 0 sg13_hv_nmos w=10u l=0.45u ng=1 as=4p ad=4p ps=20.8u pd=20.8u
vrp rp_d 0 {vin - 0.1}
vrps rp_s 0 {vin}
vrpg rp_g 0 {vin}
xrp rp_d rp_g rp_s rp_s sg13_hv_pmos w=10u l=0.4u ng=1 as=4p ad=4p ps=20.8u pd=20.8u

.control
save v(vddl) v(ls_on) v(ghs) v(gls) v(lx) v(vin) i(vsense) i(vrn) i(vrp)

* constant-current thresholds from the replicas
dc vrng 0 1.2 2m
meas dc vtn when i(vrn)=-2.222e-6
set vtn_v = "$&vtn"
dc vrpg 2.5 0 -2m
meas dc vgp when i(vrp)=2.5e-6
set vgp_v = "$&vgp"

* start from the capacitors' charge, the logic settles well before the first command
tran 0.02n 1.2u 0 0.1n uic
let vlogic = 0.5*v(vddl)[10]

* dead times, each from one gate leaving its on region to the other entering it
meas tran t_hsoff when v(ghs)=$vgp_v rise=1 from=120n
meas tran t_lson when v(gls)=$vtn_v rise=1 from=120n
meas tran t_lsoff when v(gls)=$vtn_v fall=1 from=120n
meas tran t_hson when v(ghs)=$vgp_v fall=1 from=$&t_lsoff
meas tran t_lscmd when v(ls_on)=$&vlogic fall=1 from=120n
let dt_on_ns = (t_lson - t_hsoff)*1e9
let dt_off_ns = (t_hson - t_lsoff)*1e9
let t_lsoff_ns = (t_lsoff - t_lscmd)*1e9

* on-resistance near peak current, 10 ns before the high side turns off and 10 ns after the low side turns on
meas tran ipk max i(vsense) from=0 to=$&t_lsoff
let t_p = t_hsoff - 10n
let t_n = t_lson + 10n
meas tran vp_in find v(vin) at=$&t_p
meas tran vp_lx find v(lx) at=$&t_p
meas tran ip_at find i(vsense) at=$&t_p
meas tran vn_drop find v(lx) at=$&t_n
meas tran in_at find i(vsense) at=$&t_n
let ron_p = (vp_in - vp_lx)/ip_at
let ron_n = -vn_drop/in_at
let ipk_ma = ipk*1e3
print dt_on_ns
print dt_off_ns
print t_lsoff_ns
print ron_p
print ron_n
print ipk_ma
.endc
.end
