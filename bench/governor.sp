* step governor, simulation control only
* PSP103 has no voltage limiting, so one long step into a switching cascade can leave a diverged
* Newton iterate that no retry recovers from. An oscillator ticks at every event of the converter
* and inside the bench's own event window (node gevt, which each bench drives), and every tick is
* a breakpoint. It only reads voltages of the macro.

* biasok delayed by about 20 ns, so the window outlasts the reset release
bgovbok gbokin 0 v = v(xdut.biasok)
rgovbok gbokin gbokd 1k
cgovbok gbokd 0 20p

* clock windows, 2 ns before to 30 ns after each CLK32K edge of the bench's source
* the falling edge needs one too, because it moves the master latches of the controller's gates
vgovclk gclk 0 pulse(0 1 {clk_delay - 2n} 0.1n 0.1n 32n {1/32768})
rgovclk gclk 0 1k
vgovclkf gclkf 0 pulse(0 1 {clk_delay + 0.5/32768 - 2n} 0.1n 0.1n 32n {1/32768})
rgovclkf gclkf 0 1k

* control: 2 for 0.5 ns ticks while the pulse path is busy or comparing, while the detector is
* asserted, inside a clock or bench window and through the BIAS_OK snap; 1 for 5 ns ticks while the
* Schmitt node of the reference starts to fall, so the snap is never entered with a long step
bgov gctl 0 v = (max(max(v(xdut.xapg.busy), v(xdut.xapg.compare)), v(xdut.det)) > 0.4
+ || max(max(v(gclk), v(gclkf)), v(gevt)) > 0.5
+ || (v(vddl) > 1 && v(vddl) - v(xdut.xbias.s) > 0.01 && v(gbokd) < 0.5*v(vddl))) ? 2
+ : ((v(vddl) > 1 && v(vddl) - v(xdut.xbias.s) > 0.002 && v(gbokd) < 0.5*v(vddl)) ? 1 : 0)
agov gctl gtick govosc
.model govosc d_osc(cntl_array=[-1 0.5 0.6 1.4 1.6 5] freq_array=[1e3 1e3 1e8 1e8 1e9 1e9]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
agovb [gtick] [gout] govdac
.model govdac dac_bridge(out_low=0 out_high=1e-3 t_rise=1e-12 t_fall=1e-12)
rgov gout 0 1k
