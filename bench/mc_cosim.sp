* mode controller as compiled SystemVerilog, for the dynamic benches
* mc_held = 1 swaps in the stand-in below, for a deck that runs more than one analysis (droop's trim)
.param mc_held = 0
.subckt mc VDD VSS CLK RSTB DET DVS CMP WAKE FULL HALF TON5 TON4 TON3 TON2 TON1 TON0
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 MODE1 MODE0
.if (mc_held == 0)
.model mc_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/mc/mc_cosim.vvp"]
.model mc_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model mc_out dac_bridge out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n
ain [CLK RSTB DET DVS CMP WAKE FULL HALF TON5 TON4 TON3 TON2 TON1 TON0]
+ [dclk drstb ddet ddvs dcmp dwake dfull dhalf dton5 dton4 dton3 dton2 dton1 dton0] mc_in
alogic [dclk drstb ddet ddvs dcmp dwake dfull dhalf dton5 dton4 dton3 dton2 dton1 dton0]
+ [dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dmode1 dmode0] mc_logic
aout [dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dmode1 dmode0]
+ [CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 MODE1 MODE0] mc_out
.else
* stand-in for a second analysis in one ngspice process, where the co-simulation cannot run again
* (libvvp: "This VVP simulation has already run and can not be reused"): the controller's code path
* of rtl/mc.sv as smooth switches, CODE = TON / 2 in wake, TON / 2 or TON / 4 with DVS high below the
* full threshold, TON otherwise; MODE is pfm once WAKE falls, with no CLK32K synchroniser behind it
bw w VSS v = 0.5*(1 + tanh((v(WAKE, VSS) - 0.5*v(VDD, VSS))/0.02))
bd d VSS v = (1 - v(w, VSS))*0.5*(1 + tanh((v(DVS, VSS) - 0.5*v(VDD, VSS))/0.02))
+ *0.5*(1 - tanh((v(FULL, VSS) - 0.5*v(VDD, VSS))/0.02))
bh h VSS v = 0.5*(1 + tanh((v(HALF, VSS) - 0.5*v(VDD, VSS))/0.02))
bk1 k1 VSS v = 1 - v(w, VSS) - v(d, VSS)
bk2 k2 VSS v = v(w, VSS) + v(d, VSS)*v(h, VSS)
bk4 k4 VSS v = v(d, VSS)*(1 - v(h, VSS))
bt5 t5 VSS v = 0.5*(1 + tanh((v(TON5, VSS) - 0.5*v(VDD, VSS))/0.02))
bt4 t4 VSS v = 0.5*(1 + tanh((v(TON4, VSS) - 0.5*v(VDD, VSS))/0.02))
bt3 t3 VSS v = 0.5*(1 + tanh((v(TON3, VSS) - 0.5*v(VDD, VSS))/0.02))
bt2 t2 VSS v = 0.5*(1 + tanh((v(TON2, VSS) - 0.5*v(VDD, VSS))/0.02))
bt1 t1 VSS v = 0.5*(1 + tanh((v(TON1, VSS) - 0.5*v(VDD, VSS))/0.02))
bt0 t0 VSS v = 0.5*(1 + tanh((v(TON0, VSS) - 0.5*v(VDD, VSS))/0.02))
bc5 CODE5 VSS v = v(VDD, VSS)*v(k1, VSS)*v(t5, VSS)
bc4 CODE4 VSS v = v(VDD, VSS)*(v(k1, VSS)*v(t4, VSS) + v(k2, VSS)*v(t5, VSS))
bc3 CODE3 VSS v = v(VDD, VSS)*(v(k1, VSS)*v(t3, VSS) + v(k2, VSS)*v(t4, VSS) + v(k4, VSS)*v(t5, VSS))
bc2 CODE2 VSS v = v(VDD, VSS)*(v(k1, VSS)*v(t2, VSS) + v(k2, VSS)*v(t3, VSS) + v(k4, VSS)*v(t4, VSS))
bc1 CODE1 VSS v = v(VDD, VSS)*(v(k1, VSS)*v(t1, VSS) + v(k2, VSS)*v(t2, VSS) + v(k4, VSS)*v(t3, VSS))
bc0 CODE0 VSS v = v(VDD, VSS)*(v(k1, VSS)*v(t0, VSS) + v(k2, VSS)*v(t1, VSS) + v(k4, VSS)*v(t2, VSS))
bm1 MODE1 VSS v = 0
bm0 MODE0 VSS v = v(VDD, VSS)*(1 - v(w, VSS))
.endif
.ends mc
