# huaca-rail build and runs
PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
CELLS_SPICE := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CELLS_LIB := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CONFIG := signoff/huaca_rail.toml
CORNER ?= tt
CORNERS := tt ss_cold ff_hot
PYTHON ?= python3

.PHONY: all mc test typical signoff leakage zcd-lv wake crossings droop-samples dvfs-hivin dvfs-corners dvfs-heavy bursts ready-step clean

all: build/mc/mc_cosim.vvp build/mc/mc_gates.sp

# mode controller for d_cosim
build/mc/mc_cosim.vvp: rtl/mc.sv bench/mc_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -s mc_cosim -o $@ rtl/mc.sv bench/mc_cosim.sv

# mode controller as sg13g2 gates, for the idle and power-down benches
build/mc/mc.json: rtl/mc.sv flow/synth.tcl
	mkdir -p $(@D)
	TMPDIR=/tmp LIBERTY=$(CELLS_LIB) yosys -q -l build/mc/synth.log -c flow/synth.tcl

build/mc/mc_gates.sp: build/mc/mc.json tools/gates_to_spice.py
	$(PYTHON) tools/gates_to_spice.py build/mc/mc.json $(CELLS_SPICE) --top mc --output $@

mc: all

# the converter at one corner, all its benches' figures
typical: all
	for bench in load300 idle powerdown wake droop ready_step bias_start bias_loop; do \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done
	signoff sim $(CONFIG) dvfs_long --corner $(CORNER) --at iload=10u,300u

# design-review runs, printed and recorded in doc/design_review.rst
leakage:
	for corner in $(CORNERS); do signoff sim $(CONFIG) leakage --corner $$corner || exit 1; done

zcd-lv:
	signoff sim $(CONFIG) zcd_block --corner ff_hot

wake: all
	for corner in $(CORNERS); do signoff sim $(CONFIG) wake --corner $$corner || exit 1; done

# runs outside CI, recorded in doc/crossings.md
CROSSINGS := ss_hot_hivin ff_hot_lowvin ss_fastrc ff_slowrc
CROSSING_BENCHES := bias_start bias_loop ctdet_block sa_comp_block sa_offset sa_band_offset oneshot_block zcd_block pacer_block lvshift_block stage_block apg_block apg_wake_forced apg_clock_phase

crossings: all
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim bench/crossings.toml $$bench --corner $$corner --samples 0 || exit 1; done; done

droop-samples: all
	signoff sim $(CONFIG) droop --corner tt --samples 10

# the dvfs deck with the minutes its runs take: CI stops its runs at 1 minute
dvfs-hivin: all
	signoff sim $(CONFIG) dvfs_long --corner ss_cold --at temp=70 --at vin=2.5 --at iload=10u

dvfs-corners: all
	for corner in $(CORNERS); do for load in 10u 300u; do \
	  signoff sim $(CONFIG) dvfs_long --corner $$corner --at iload=$$load || exit 1; done; done

# the load step 1.9 us after READY at every corner
ready-step: all
	signoff sim $(CONFIG) ready_step --corner tt,ss_cold,ff_hot

dvfs-heavy: all
	signoff sim $(CONFIG) dvfs_heavy --corner tt --at iload=10m --at vin=1.5

bursts: all
	signoff sim $(CONFIG) bursts --corner tt

test: all
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

clean:
	rm -rf build
