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

* edge detectors on the high- and low-side commands, high for about 45 ns after either edge
bgovhs ghsin 0 v = v(xdut.hson)
rgovhs ghsin ghsd 1k
cgovhs ghsd 0 20p
bgovls glsin 0 v = v(xdut.lson)
rgovls glsin glsd 1k
cgovls glsd 0 20p

* and on the detector's output
bgovdt gdtin 0 v = v(xdut.det)
rgovdt gdtin gdtd 1k
cgovdt gdtd 0 20p

* and on the pacing timer's run and end, for about 5 ns, as only a few gates follow them
bgovpr gprin 0 v = v(xdut.pacerun)
rgovpr gprin gprd 1k
cgovpr gprd 0 2p
bgovpe gpein 0 v = v(xdut.paceend)
rgovpe gpein gped 1k
cgovpe gped 0 2p

* control: 2 for 0.5 ns ticks, 1 for 5 ns ticks
* fine while comparing, while the detector's gain stage crosses 0.7 to 0.2 VDDL, inside a clock or
* bench window, for 45 ns after a switch command or a detector edge and 5 ns after a pacer edge,
* while the one-shot ramp is within 60 mV of its threshold, while the low side carries less than
* about 10 mA, once the pacer's second stage moves, and through the BIAS_OK snap; coarse through
* the rest of a pulse, while the pacer's first stage or the detector's gain stage starts to fall,
* while the reference's Schmitt node starts to fall and while VDDL ramps through 0.3 to 0.8 V,
* where the comparators' latches settle and PD and the level shifters' supply-loss reset cross
* their thresholds, so no event is entered with a long step
bgov gctl 0 v = (v(xdut.xapg.compare) > 0.4 || abs(v(xdut.det) - v(gdtd)) > 0.1
+ || (v(vddl) > 1 && v(xdut.xdet.p) < 0.7*v(vddl) && v(xdut.xdet.p) > 0.2*v(vddl))
+ || max(max(v(gclk), v(gclkf)), v(gevt)) > 0.5
+ || abs(v(xdut.hson) - v(ghsd)) > 0.1 || abs(v(xdut.lson) - v(glsd)) > 0.1
+ || abs(v(xdut.pacerun) - v(gprd)) > 0.1 || abs(v(xdut.paceend) - v(gped)) > 0.1
+ || (v(xdut.pacerun) > 0.4 && v(xdut.xpace.above) > 0.02)
+ || (v(xdut.hson) > 0.4 && v(xdut.xos.ramp) > v(xdut.xos.vth) - 0.06)
+ || (v(xdut.lson) > 0.4 && v(lx) > -0.003)
+ || (v(vddl) > 1 && v(vddl) - v(xdut.xbias.s) > 0.01 && v(gbokd) < 0.5*v(vddl))) ? 2
+ : ((v(xdut.xapg.busy) > 0.4 || (v(xdut.pacerun) > 0.4 && v(xdut.xpace.below) < v(vddl) - 0.02)
+ || (v(vddl) > 1 && v(xdut.xdet.p) < v(vddl) - 0.05 && v(xdut.xdet.p) > 0.2*v(vddl))
+ || (v(vddl) > 0.3 && v(vddl) < 0.8)
+ || (v(vddl) > 1 && v(vddl) - v(xdut.xbias.s) > 0.002 && v(gbokd) < 0.5*v(vddl))) ? 1 : 0)
agov gctl gtick govosc
.model govosc d_osc(cntl_array=[-1 0.5 0.6 1.4 1.6 5] freq_array=[1e3 1e3 1e8 1e8 1e9 1e9]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
agovb [gtick] [gout] govdac
.model govdac dac_bridge(out_low=0 out_high=1e-3 t_rise=1e-12 t_fall=1e-12)
rgov gout 0 1k
