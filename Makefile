SIGNOFF ?= signoff
CONFIG  := signoff/ophwin.toml
BLOCKS  := signoff/ophwin_preamp.toml signoff/ophwin_shaper.toml signoff/ophwin_injector.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
VVP     := build/rtl/ophwin_counters.vvp build/rtl/ophwin_logic.vvp

.PHONY: all rtl bring-up count leakage leakage-step train-500k train bench-% test signoff blocks crossings clean layout reduced layout-png flow logic-png

all: rtl

rtl: $(VVP)

build/rtl/ophwin_counters.vvp: rtl/ophwin_counters_cosim.sv rtl/ophwin_counters.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

build/rtl/ophwin_logic.vvp: rtl/tb/ophwin_logic_cosim.sv rtl/ophwin_logic.sv rtl/ophwin_sequencer.sv rtl/ophwin_counters.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s ophwin_logic_cosim -o $@ $^

# the channel's Verilog-A model, for the model benches and the scans
OSDI := build/model/ophwin_channel.osdi

.PHONY: model
model: $(OSDI)

$(OSDI): model/ophwin_channel.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# main job: the channel counting at one corner
count: rtl reduced
	$(SIGNOFF) sim $(CONFIG) count --corner $(CORNER)

# strip leakage at a 5% gain loss, outside the sign-off run
LEAKAGE_CORNERS ?= ss_cold,tt,ss_hot,ff_cold
leakage: reduced
	$(SIGNOFF) sim benches/records.toml leakage --corner $(LEAKAGE_CORNERS) -j 2 --out build/leakage

# strip leakage stepped from 0 to 1 nA under 9,000 e pulses, outside CI
leakage-step: reduced
	$(SIGNOFF) sim benches/records.toml leakage_step --corner tt,ss_cold -j 2 --out build/leakage_step

# holder detector's trip less the rest level over 30 samples, outside CI
.PHONY: holder-trip holder-overload
HOLDER_SEED ?= 1
holder-trip: reduced
	$(SIGNOFF) sim benches/records.toml holder_trip --corner tt --samples 30 --seed $(HOLDER_SEED) -j 2 \
	    --out build/holder_trip/tt
	python3 -m ophwin.holder trip build/holder_trip/tt 30
	$(SIGNOFF) sim benches/records.toml holder_trip --corner ss_cold --samples 30 --seed $(HOLDER_SEED) -j 2 \
	    --out build/holder_trip/ss_cold
	python3 -m ophwin.holder trip build/holder_trip/ss_cold 30

# output held high for 500 us, outside CI; one run folder per corner
holder-overload: reduced
	$(SIGNOFF) sim benches/records.toml holder_overload --corner tt -j 1 --out build/holder_overload/tt
	$(SIGNOFF) sim benches/records.toml holder_overload --corner ss_cold -j 1 --out build/holder_overload/ss_cold

# 1 ms of 9,000 e at 500 kHz at ss_cold, where the reset's Isat is lowest, outside CI
train-500k: reduced
	$(SIGNOFF) sim benches/records.toml train_500k --corner ss_cold -j 1 --out build/train_500k

# 1 ms pulse train at 200 kHz, outside CI; one run folder per corner
train: rtl reduced
	$(SIGNOFF) sim benches/records.toml train --corner tt -j 1 --out build/train/tt
	$(SIGNOFF) sim benches/records.toml train --corner ss_hot -j 1 --out build/train/ss_hot

bench-%: rtl reduced model
	$(SIGNOFF) sim $(CONFIG) $* --corner $(CORNER)

test: rtl
	python3 -m pytest -q tests

# every configuration in signoff/, as CI runs it
signoff: rtl reduced model
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# bring-up decks of the blocks on their schematics, at one corner, outside CI
BRING_UP := misc:bias_currents misc:discriminator_static misc:discriminator_pulse \
            misc:injector_ramp_bias preamp:step shaper:ac

bring-up:
	for item in $(BRING_UP); do config=$${item%%:*}; bench=$${item#*:}; \
	    $(SIGNOFF) sim benches/blocks/$$config.toml $$bench --corner $(CORNER) -j 1 \
	        --out build/bring-up/$$bench || exit 1; done

# each drawn block's own row at one corner
blocks: reduced
	$(SIGNOFF) sim signoff/ophwin_preamp.toml noise --corner $(CORNER) -j 1 --out build/blocks/preamp
	$(SIGNOFF) sim signoff/ophwin_shaper.toml ripple --corner $(CORNER) -j 1 --out build/blocks/shaper
	$(SIGNOFF) sim signoff/ophwin_injector.toml injector --corner $(CORNER) -j 1 --out build/blocks/injector

# drawn cells, from their Magic scripts
LAYOUTS = ophwin_injector ophwin_preamp ophwin_shaper

layout: $(LAYOUTS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl layout/common.tcl layout/finish.tcl
	mkdir -p build
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< > build/$*.layout.log 2>&1
	grep -E 'DRC_TOTAL|NET_CLASH_TOTAL' build/$*.layout.log

# the layout pictures in doc/, rendered from the GDS by KLayout's Python module
PYTHON_EXE ?= python3
layout-png: layout
	$(PYTHON_EXE) -m ophwin.layout_png build/gds/ophwin_injector.gds doc/ophwin_injector_layout.png 900 950
	$(PYTHON_EXE) -m ophwin.layout_png build/gds/ophwin_preamp.gds doc/ophwin_preamp_layout.png 1000 1000
	$(PYTHON_EXE) -m ophwin.layout_png build/gds/ophwin_shaper.gds doc/ophwin_shaper_layout.png 300 1500

# sequencer and counters through the stock OpenROAD flow on sky130hd, in build/flow
FLOW_GDS := build/flow/results/sky130hd/ophwin_logic/base/6_final.gds

flow:
	flow/run.sh

$(FLOW_GDS): flow/run.sh flow/config.mk flow/constraint.sdc rtl/ophwin_logic.sv rtl/ophwin_sequencer.sv rtl/ophwin_counters.sv
	flow/run.sh

logic-png: $(FLOW_GDS)
	$(PYTHON_EXE) -m ophwin.layout_png $(FLOW_GDS) doc/ophwin_logic_layout.png 600 600

# The datasheet's plots. RUNS holds the sign-off run's folder or any signoff sim --out
# folders, and the two scan tables come from the model's make targets.
RUNS ?= build/signoff/ophwin
SCURVE_TABLE ?= build/scurve/scurve.csv
RATE_TABLE ?= build/rate/rate.csv
.PHONY: plots plots-corners plots-scans
plots: plots-corners plots-scans

plots-corners:
	python3 -m ophwin.plots pulse doc/pulse_corners.png $(RUNS)
	python3 -m ophwin.plots noise doc/noise_breakdown.png $(RUNS)
	python3 -m ophwin.plots injector doc/injector_line.png $(RUNS)

plots-scans:
	python3 -m ophwin.plots scurve doc/scurve.png $(SCURVE_TABLE)
	python3 -m ophwin.plots rate doc/count_rate.png $(RATE_TABLE)

# S-curves through the injector and count-rate sweeps on the channel's model, outside CI.
# The scans run 2 decks at a time unless JOBS is given.
SCAN_JOBS = $(if $(filter command line environment,$(origin JOBS)),$(JOBS),2)
.PHONY: scurve rate model-speed

scurve: reduced
	rm -rf build/scurve
	SCAN_JOBS=$(SCAN_JOBS) $(SIGNOFF) sim benches/records.toml scurve --corner $(CORNER) -j 1 --out build/scurve/run
	cp build/scurve/run/spec/scurve/$(CORNER)/scurve.csv build/scurve/scurve.csv

# with the 500 kHz periodic train at ss_cold, whose Isat is the lowest
rate: reduced
	rm -rf build/rate
	SCAN_JOBS=$(SCAN_JOBS) $(SIGNOFF) sim benches/records.toml rate --corner $(CORNER) -j 1 --out build/rate/run
	cp build/rate/run/spec/rate/$(CORNER)/rate.csv build/rate/rate.csv
	$(SIGNOFF) sim benches/records.toml rate_point --corner ss_cold -j 1 --out build/rate/ss_cold

# the count bench's stimulus on the model against the transistor count bench, CPU over CPU
model-speed: rtl reduced
	rm -rf build/speed
	mkdir -p build/speed
	$(SIGNOFF) sim benches/records.toml model_speed --corner $(CORNER) -j 1 --out build/speed/model
	/usr/bin/time -f "%U %S" -o build/speed/count.time $(SIGNOFF) sim $(CONFIG) count --corner $(CORNER) -j 1 --out build/speed/count
	python3 -m ophwin.scans ratio build/speed/model/spec/model_speed/$(CORNER)/command.log build/speed/count.time

# Magic's extraction with parallel fingers and resistor segments merged, for simulation
reduced: $(LAYOUTS:%=build/reduced/%.spice)

build/reduced/%.spice: build/gds/%.gds signoff/%.toml ophwin/reduce.py
	mkdir -p build/reduced
	$(SIGNOFF) extract -D reduced= signoff/$*.toml $*
	python3 -m ophwin.reduce build/extracted/$*.spice $@

# Each block's shortest bench at the crossings of the specification's ranges, outside CI:
# one run folder and one thread a run, JOBS runs at a time.
CROSSINGS := ff_highpass_cold ss_lowpass_hot ff_hot_low ss_cold_nominal vddp_high_vdda_low vddp_low_vdda_high \
             tt_hot_vddp_high ff_cold_vddp_high
CROSSING_BENCHES := startup noise linearity count injector stability ripple
JOBS ?= 4

crossings: rtl reduced
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	    echo "$$corner $$bench"; done; done | \
	xargs -P $(JOBS) -n 2 sh -c '$(SIGNOFF) sim benches/crossings.toml $$1 --corner $$0 -j 1 \
	    --out build/crossings/$$0/$$1 > build/crossings/$$0-$$1.log 2>&1; echo "$$0 $$1 exit $$?"'
	cat build/crossings/*.log | grep -E '^[a-z_0-9]+ [a-z_0-9]+: '

clean:
	rm -rf build

