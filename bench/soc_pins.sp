* pins driven by the SoC's own cells from its supply vsoc; the code pins settle
* after time zero so that the controller sees every level as an event
.subckt soc_pins vsoc vss clksrc pdsrc dvssrc clk32k pd dvs
+ ton5 ton4 ton3 ton2 ton1 ton0 gtrim3 gtrim2 gtrim1 gtrim0
+ b5=0 b4=0 b3=0 b2=0 b1=0 b0=0 g3=0 g2=0 g1=0 g0=0
xclk clk32k clksrc vsoc vss sg13g2_buf_2
xpd pd pdsrc vsoc vss sg13g2_buf_1
xdvs dvs dvssrc vsoc vss sg13g2_buf_1
vt5 t5 vss pwl(0 0 20n 0 22n {b5*vdd})
vt4 t4 vss pwl(0 0 20n 0 22n {b4*vdd})
vt3 t3 vss pwl(0 0 20n 0 22n {b3*vdd})
vt2 t2 vss pwl(0 0 20n 0 22n {b2*vdd})
vt1 t1 vss pwl(0 0 20n 0 22n {b1*vdd})
vt0 t0 vss pwl(0 0 20n 0 22n {b0*vdd})
xt5 ton5 t5 vsoc vss sg13g2_buf_1
xt4 ton4 t4 vsoc vss sg13g2_buf_1
xt3 ton3 t3 vsoc vss sg13g2_buf_1
xt2 ton2 t2 vsoc vss sg13g2_buf_1
xt1 ton1 t1 vsoc vss sg13g2_buf_1
xt0 ton0 t0 vsoc vss sg13g2_buf_1
vg3 s3 vss {g3*vdd}
vg2 s2 vss {g2*vdd}
vg1 s1 vss {g1*vdd}
vg0 s0 vss {g0*vdd}
xg3 gtrim3 s3 vsoc vss sg13g2_buf_1
xg2 gtrim2 s2 vsoc vss sg13g2_buf_1
xg1 gtrim1 s1 vsoc vss sg13g2_buf_1
xg0 gtrim0 s0 vsoc vss sg13g2_buf_1
.ends soc_pins
