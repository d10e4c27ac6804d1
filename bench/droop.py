#!/usr/bin/env python3
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TARGET_MV = 25.0
BAND_MV = (20.0, 50.0)
VREF = 0.8
# room for a wake that ends well above the first pfm trip; one sample once needed 740 us
# of decay at 10 uA before its first pulse
STOP = 800e-6


class BenchError(Exception):
    pass


def environment():
    try:
        return {
            "dir": os.environ["SIGNOFF_DIR"],
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vin": float(os.environ["SIGNOFF_VIN"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
        }
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run this bench through signoff") from None


def spiceinit(folder):
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {os.path.join(kit, name)}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run(env, name, text):
    path = os.path.join(env["dir"], name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    log = os.path.join(env["dir"], name + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=env["dir"], stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        output = handle.read()
    if result.returncode != 0 or re.search(r"timestep too small|simulation\(s\) aborted|^Error", output, re.M | re.I):
        raise BenchError(f"ngspice failed in {name}; see {log}")
    return output


def figure(output, name):
    found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)", output, re.M)
    if not found:
        raise BenchError(f"{name} was not measured")
    return float(found[-1])


def detector_deck(env, codes, temp, vdd):
    code_lines = "\n".join(
        f"""alterparam g0 = {c % 2}
alterparam g1 = {c // 2 % 2}
alterparam g2 = {c // 4 % 2}
alterparam g3 = {c // 8 % 2}
reset
tran 20n 150u 0 100n
let tslow = -1
meas tran tslow when v(det)={vdd / 2} rise=1 from=40u to=130u
if tslow > 0
  meas tran vtrip find v(vout) at=tslow
  let guard = ({VREF} - vtrip)*1e3
  echo "guard_c{c} = $&guard"
end
destroy all"""
        for c in codes
    )
    return f"""detector trim
.include {env['header']}
.include {env['netlist']}
.temp {temp}
.param vdd = {vdd}
.param g0 = 0 g1 = 0 g2 = 0 g3 = 0
vsup vsup_src 0 {{vdd}}
rsup vsup_src vddl 1
csup vddl 0 100n
vpd pd 0 0
vg0 g0 0 {{g0*vdd}}
vg1 g1 0 {{g1*vdd}}
vg2 g2 0 {{g2*vdd}}
vg3 g3 0 {{g3*vdd}}
vref vref_src 0 {VREF}
rref vref_src vref 1k
cref vref 0 10p
vout vout_src 0 pwl(0 {VREF + 0.03} 40u {VREF + 0.03} 130u {VREF - 0.06})
rout vout_src vout 1
xbias vddl 0 pd nb pb biasok bias
xdet vddl 0 pd vout vref nb pb g0 g1 g2 g3 det ctdet
cdet det 0 3f
.control
option temp={temp}
save v(det) v(vout)
{code_lines}
.endc
.end
"""


def guard_bands(output, codes):
    bands = {}
    for code in codes:
        found = re.findall(rf"^guard_c{code}\s*=\s*([-+0-9.eE]+)", output, re.M)
        if found:
            bands[code] = float(found[-1])
    return bands


def pick_code(bands):
    if not bands:
        raise BenchError("the detector tripped at no trim code")
    return min(bands, key=lambda code: (abs(bands[code] - TARGET_MV), code))


def converter_deck(env, code):
    cosim = open(os.path.join(ROOT, "bench", "mc_cosim.sp")).read().replace("$ROOT", ROOT)
    with open(os.path.join(env["dir"], "mc_cosim.sp"), "w") as handle:
        handle.write(cosim)
    includes = "\n".join(
        f".include {os.path.join(ROOT, name)}"
        for name in ("cir/huaca_rail.sp", "bench/board.sp", "bench/soc_pins.sp", "bench/code_table.sp")
    )
    return f"""droop at the worst phase
.include {env['header']}
.include {env['netlist']}
{includes}
.include mc_cosim.sp
.param vref = {VREF}
.param clk_delay = 2u
vvin vinsrc 0 {{vin}}
vvddl vddlsrc 0 pwl(0 0 10u {{vdd}})
vvref vrefsrc 0 {VREF}
vsoc vsoc 0 pwl(0 0 10u {{vdd}})
xboard lx vout vin vddl vref vinsrc vddlsrc vrefsrc 0 board
vclk clksrc 0 pulse(0 {{vdd}} {{clk_delay}} 3n 3n {{0.5/32768}} {{1/32768}})
vpd pdsrc 0 0
vdvs dvssrc 0 0
xsoc vsoc 0 clksrc pdsrc dvssrc clk32k pd dvs ton5 ton4 ton3 ton2 ton1 ton0 gtrim3 gtrim2 gtrim1 gtrim0 soc_pins
+ b5={{ton_b5}} b4={{ton_b4}} b3={{ton_b3}} b2={{ton_b2}} b1={{ton_b1}} b0={{ton_b0}}
+ g3={code // 8 % 2} g2={code // 4 % 2} g1={code // 2 % 2} g0={code % 2}

* step trigger, bench side: the first low-side turn-off in pfm after READY clocks a flop, on a supply
* that is up from the start so that nothing here switches during the VDDL ramp
vtrg vtrg 0 {{vdd}}
blsoff lsoff 0 v = v(vtrg)*0.5*(1 + tanh((0.4 - v(xdut.lson))/0.02))
xlsbuf lsedge lsoff vtrg 0 sg13g2_buf_1
bpfm pfmready 0 v = v(vtrg)*0.5*(1 + tanh((min(v(ready), min(v(mode0), v(vddl) - v(mode1))) - 0.5*v(vddl))/0.02))
xstepff stepq stepqn lsedge pfmready resetb vtrg 0 sg13g2_dfrbp_1
vresetb resetb 0 pwl(0 0 1u 0 1.01u {{vdd}})
xstepb stepgo stepq vtrg 0 sg13g2_buf_1

* load: 10 uA, then 5 mA for 10 us from the trigger, 100 ns edges from a charged ramp
bstepcharge 0 stepramp i = 1e-4*(v(stepgo) > 0.5*v(vtrg) ? 1 : 0)
cstepramp stepramp 0 1n
rstepramp stepramp 0 1e12
vload vout load 0
bload load 0 i = 10u + (5m - 10u)*(min(1, max(0, v(stepramp)/0.01)) - min(1, max(0, (v(stepramp) - 1)/0.01)))

xdut vin vddl 0 lx vout vref clk32k pd dvs ton5 ton4 ton3 ton2 ton1 ton0
+ gtrim3 gtrim2 gtrim1 gtrim0 ready mode1 mode0 huaca_rail

.include {os.path.join(ROOT, "bench", "governor.sp")}
* window over the trigger's reset release, which switches the flop's cells
vgevt gevt 0 pwl(0 0 0.998u 0 0.9981u 1 1.05u 1 1.0501u 0)

* rail held 3 mV below the reference through the first microsecond
bhold vout 0 i = (time < 1u) ? (v(vout) - {VREF - 0.003:.4g}) : 0
.control
save v(vout) v(stepgo) v(ready) v(mode1) v(mode0) v(xdut.biasok) v(xdut.xapg.arm) v(vsoc) v(stepramp)
+ v(xdut.lson) v(xdut.hson) v(xdut.cmp) v(xdut.det)
* ends 11.5 us after the step, once the 10 us of 5 mA are over
stop when v(stepramp) > 1.15
tran 10n {STOP:.12g} 0 70n
rusage time
set wr_singlescale
set wr_vecnames
wrdata step_waves.txt v(vout) v(stepgo) v(ready) v(mode1) v(mode0) v(xdut.biasok) v(xdut.xapg.arm) v(xdut.lson) v(xdut.hson) v(xdut.cmp) v(xdut.det)
meas tran vhalf find v(vsoc) at=20u
let half = vhalf/2
meas tran tstep when v(stepgo)=$&half rise=1
if tstep > 0
  let tend = tstep + 10e-6
  meas tran open_ready find v(ready) at=$&tstep
  meas tran open_mode1 find v(mode1) at=$&tstep
  meas tran open_mode0 find v(mode0) at=$&tstep
  meas tran open_arm find v(xdut.xapg.arm) at=$&tstep
  meas tran vstep find v(vout) at=$&tstep
  meas tran vmin min v(vout) from=$&tstep to=$&tend
  let droop_mv = (vstep - vmin)*1e3
  let step_us = tstep*1e6
  let state_ok = (open_ready gt half) & (open_mode1 lt half) & (open_mode0 gt half) & (open_arm lt half)
  print droop_mv step_us state_ok
end
.endc
.end
"""


def main():
    try:
        env = environment()
        spiceinit(env["dir"])
        codes = list(range(16))

        trimmed = guard_bands(run(env, "trim", detector_deck(env, codes, 27, 1.2)), codes)
        code = pick_code(trimmed)
        print(f"trim_code = {code}")
        print(f"guard_trim_mv = {trimmed[code]:.4g}")

        corner = guard_bands(run(env, "guard", detector_deck(env, [code], env["temp"], env["vdd"])), [code])
        if code not in corner:
            raise BenchError(f"the detector did not trip at code {code} at the corner")
        print(f"guard_mv = {corner[code]:.4g}")

        output = run(env, "step", converter_deck(env, code))
        if not re.search(r"^step_us\s*=", output, re.M):
            raise BenchError("no low-side turn-off after READY in the run, so the load was never stepped")
        if figure(output, "state_ok") < 0.5:
            raise BenchError("the logic is not in pfm with the arm latch clear at the step")
        print(f"step_us = {figure(output, 'step_us'):.4g}")
        print(f"droop_mv = {figure(output, 'droop_mv'):.4g}")
    except BenchError as error:
        print(f"droop: {error}", file=sys.stderr)
        return 1
    if not BAND_MV[0] <= trimmed[code] <= BAND_MV[1]:
        print(f"droop: no trim code gives a guard band of 20 to 50 mV; nearest {trimmed[code]:.4g} mV", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
