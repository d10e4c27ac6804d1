dvfs: reference step from 0.6 to 0.8 V with DVS raised, settling within 10 mV
.include cir/huaca_rail.sp
.include bench/board.sp
.include bench/soc_pins.sp
.include bench/mc_cosim.sp
.include bench/code_table.sp
.include bench/trim.sp
.param vref = 0.8

* supplies, stepped reference, board
vvin vinsrc 0 {vin}
vvddl vddlsrc 0 pwl(0 0 10u {vdd})
vvref vrefsrc 0 pwl(0 0.6 110u 0.6 110.1u 0.8)
vsoc vsoc 0 pwl(0 0 10u {vdd})
xboard lx vout vin vddl vref vinsrc vddlsrc vrefsrc 0 board

* pins; DVS rises with the step and stays high through the window
vclk clksrc 0 pulse(0 {vdd} 2u 3n 3n {0.5/32768} {1/32768})
vpd pdsrc 0 0
vdvs dvssrc 0 pwl(0 0 110u 0 110.003u {vdd})
xsoc vsoc 0 clksrc pdsrc dvssrc clk32k pd dvs ton5 ton4 ton3 ton2 ton1 ton0 gtrim3 gtrim2 gtrim1 gtrim0 soc_pins
+ b5={ton_b5} b4={ton_b4} b3={ton_b3} b2={ton_b2} b1={ton_b1} b0={ton_b0}
+ g3={trim_b3} g2={trim_b2} g1={trim_b1} g0={trim_b0}

* load sink
iload vout 0 {iload}

xdut vin vddl 0 lx vout vref clk32k pd dvs ton5 ton4 ton3 ton2 ton1 ton0
+ gtrim3 gtrim2 gtrim1 gtrim0 ready mode1 mode0 huaca_rail

.ic v(vout)=0.6 v(xboard.nc)=0

.control
save v(vout) v(vrefsrc)
tran 5n 211u
set wr_singlescale
set wr_vecnames
wrdata waves.txt vout vrefsrc
.endc
.end
