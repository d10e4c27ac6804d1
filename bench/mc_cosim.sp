* mode controller as compiled SystemVerilog, for the dynamic benches
.subckt mc VDD VSS CLK RSTB DET DVS CMP WAKE FULL HALF TON5 TON4 TON3 TON2 TON1 TON0
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 MODE1 MODE0
.model mc_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/mc/mc_cosim.vvp"]
.model mc_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model mc_out dac_bridge out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n
ain [CLK RSTB DET DVS CMP WAKE FULL HALF TON5 TON4 TON3 TON2 TON1 TON0]
+ [dclk drstb ddet ddvs dcmp dwake dfull dhalf dton5 dton4 dton3 dton2 dton1 dton0] mc_in
alogic [dclk drstb ddet ddvs dcmp dwake dfull dhalf dton5 dton4 dton3 dton2 dton1 dton0]
+ [dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dmode1 dmode0] mc_logic
aout [dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dmode1 dmode0]
+ [CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 MODE1 MODE0] mc_out
.ends mc
