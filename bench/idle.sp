idle: quiescent current with the rail held 2% above the reference
.include cir/huaca_rail.sp
.include bench/board.sp
.include bench/soc_pins.sp
.include build/mc/mc_gates.sp
.include bench/code_table.sp
.include bench/trim.sp
.param vref = 0.8
.param clk_delay = 2u

* supplies from power-up, reference, board
vvin vinsrc 0 {vin}
vvddl vddlsrc 0 pwl(0 0 10u {vdd})
vvref vrefsrc 0 {vref}
vsoc vsoc 0 {vdd}
xboard lx vout vin vddl vref vinsrc vddlsrc vrefsrc 0 board

* pins
vclk clksrc 0 pulse(0 {vdd} {clk_delay} 3n 3n {0.5/32768} {1/32768})
vpd pdsrc 0 0
vdvs dvssrc 0 0
xsoc vsoc 0 clksrc pdsrc dvssrc clk32k pd dvs ton5 ton4 ton3 ton2 ton1 ton0 gtrim3 gtrim2 gtrim1 gtrim0 soc_pins
+ b5={ton_b5} b4={ton_b4} b3={ton_b3} b2={ton_b2} b1={ton_b1} b0={ton_b0}
+ g3={trim_b3} g2={trim_b2} g1={trim_b1} g0={trim_b0}

* rail forced above the target
vforce force 0 {1.02*vref}
rforce force vout 0.1

xdut vin vddl 0 lx vout vref clk32k pd dvs ton5 ton4 ton3 ton2 ton1 ton0
+ gtrim3 gtrim2 gtrim1 gtrim0 ready mode1 mode0 huaca_rail

* step governor, no bench event of its own
.include bench/governor.sp
vgevt gevt 0 0

.control
save i(vvin) i(vvddl) v(vddl) v(ready) v(mode1) v(mode0) v(xdut.biasok) v(xdut.xapg.arm)
* steps of at most 70 ns between governed events
tran 10n 460u 0 70n
rusage time

* logic state as the window opens, after the clock edge at 2 us + 5 periods
meas tran open_vddl find v(vddl) at=154.5u
meas tran open_ready find v(ready) at=154.5u
meas tran open_mode1 find v(mode1) at=154.5u
meas tran open_mode0 find v(mode0) at=154.5u
meas tran open_biasok find v(xdut.biasok) at=154.5u
meas tran open_arm find v(xdut.xapg.arm) at=154.5u
let half = open_vddl/2
if open_ready < half | open_biasok < half | open_mode1 > half | open_mode0 < half | open_arm > half
  echo "Error: the logic is not in pfm with the arm latch clear when the idle window opens"
else
  meas tran iq_vin avg i(vvin) from=154.59u to=459.76u
  meas tran iq_vddl avg i(vvddl) from=154.59u to=459.76u
  let iq_na = -(iq_vin + iq_vddl)*1e9
  let iq_vin_na = -iq_vin*1e9
  let iq_vddl_na = -iq_vddl*1e9
  print iq_na iq_vin_na iq_vddl_na
end
.endc
.end
