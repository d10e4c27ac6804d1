bias loop gain of the beta multiplier, opened at the gate of xm2
.include cir/bias_core.sp
.include cir/bias.sp
.include cir/ctdet.sp

vsup vddl 0 {vdd}
vpd pd 0 0

* loop opened at the gate of xm2: the inductor keeps the dc bias, the capacitor injects the test signal
xcore vddl 0 nb nbg pb vddl bias_core
lbreak nb nbg 1e9
cbreak nbg ntest 1
vtest ntest 0 dc 0 ac 1

* the detector loads nb and pb as in the macro
vref vref 0 0.8
vout vout 0 0.85
xdet vddl 0 pd vout vref nb pb vddl vddl vddl 0 det ctdet
cdetload det 0 2f

* the start-up circuit is not in this testbench, so the operating point is steered off the zero-current state
.nodeset v(nb)=0.15 v(pb)={vdd-0.25}

.control
save v(nb) v(nbg) @n.xcore.xm4.nsg13_lv_pmos[ids]
op
let icore = @n.xcore.xm4.nsg13_lv_pmos[ids]
let icore_na = icore*1e9
echo "icore_na = $&icore_na"
set opok = 0
if icore > 5e-10
  set opok = 1
end
ac dec 20 1 100meg
let t = mag(v(nb)/v(nbg))
let tmax = vecmax(t)
if $opok = 1
  echo "loop_gain = $&tmax"
else
  echo "loop_gain: the operating point fell into the zero-current state"
end
.endc
.end
