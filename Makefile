PYTHON ?= python3
CONFIG = signoff/bosrin.toml
PDK_ROOT ?= /opt/pdk
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: typical test unit signoff gds layout layout-plot sizing model-reference trim-sweep headroom plots corners blocks crossings crossing-tuning crossing-startup crossing-replica-loop startup-sweep drift clean

typical: layout
	signoff sim $(CONFIG) osc --corner tt --samples 0 --at vctrl=0.3

test: layout unit signoff

unit:
	$(PYTHON) -m unittest discover -s tests -t .

# both configurations run, so that one verdict never hides the other; the drawn core's
# runs beside the macro's, whose last benches leave most cores idle, and its log follows
signoff: layout
	mkdir -p build
	status=0; \
	signoff run signoff/bosrin_core.toml > build/signoff_core.log 2>&1 & core=$$!; \
	signoff run $(CONFIG) || status=1; \
	wait $$core || status=1; \
	cat build/signoff_core.log; \
	exit $$status

# the drawn core, and its schematic in one file less the estimated wire loads that extraction replaces
gds: build/layout/bosrin_core.gds build/layout/bosrin_core.spice

layout: gds build/extracted/bosrin_core_merged.spice

build/layout/bosrin_core.gds: layout/bosrin_core.tcl
	mkdir -p build/layout
	PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole -rcfile $(MAGICRC) layout/bosrin_core.tcl </dev/null >build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	test -s $@

layout-plot: build/layout/bosrin_core.gds
	$(KLAYOUT_PYTHON) doc/layout_plot.py build/layout/bosrin_core.gds doc/layout.png

build/layout/bosrin_core.spice: circuits/bosrin_delay.spice circuits/bosrin_dac.spice circuits/bosrin_core.spice
	mkdir -p build/layout
	cat circuits/bosrin_delay.spice circuits/bosrin_dac.spice circuits/bosrin_core.spice >$@

# the core's extraction (signoff extract) with its parallel fingers merged, which the macro's benches simulate
build/extracted/bosrin_core_merged.spice: build/layout/bosrin_core.gds build/layout/bosrin_core.spice layout/merge_parallel.py
	signoff extract signoff/bosrin_core.toml bosrin_core
	$(PYTHON) -m layout.merge_parallel build/extracted/bosrin_core.spice $@

# the trim search through the stock OpenROAD flow, in build/flow/ (the logic_flow bench runs it afresh)
.PHONY: flow
flow:
	flow/run.sh build/flow

sizing:
	$(PYTHON) -m model.sizing

# frequency after the trim against temperature at three supplies, for the datasheet
SWEEP_TEMPS = 0,20,45,70
SWEEP_SUPPLIES = 1.62,1.8,1.98
trim-sweep: layout
	for corner in $(MODEL_CORNERS); do \
	  signoff sim $(CONFIG) trim --corner $$corner --at vdd=$(SWEEP_SUPPLIES) --at temp=$(SWEEP_TEMPS) \
	    --out build/trim_sweep/$$corner || exit 1; \
	done

# the model's tables at 27 C and 1.8 V for the logic bench (tests/cases/model_reference.csv)
MODEL_CORNERS = tt ss_cold ff_hot
model-reference: layout
	rm -rf build/model_reference
	for corner in $(MODEL_CORNERS); do \
	  signoff sim $(CONFIG) model_table --corner $$corner --at vdd=1.8 --at temp=27 \
	    --out build/model_reference/$$corner || exit 1; \
	done
	$(PYTHON) -m benches.model_reference build/model_reference tests/cases/model_reference.csv

headroom:
	$(PYTHON) -m benches.headroom

plots:
	PYTHONPATH=. $(PYTHON) doc/plots.py

corners:
	for bench in osc tuning supply_ramp; do \
	  for corner in tt ss_cold ff_hot; do signoff sim $(CONFIG) $$bench --corner $$corner; done; \
	done

.PHONY: replica-noise
replica-noise:
	for corner in tt ss_cold ff_hot; do \
	  signoff sim $(CONFIG) replica_noise --corner $$corner --at vctrl=0.3; \
	done

# the replica's swing beside the ring's at code 32, vctrl 0.10, 0.30 and 0.60 V
.PHONY: replica-match
replica-match: layout
	signoff sim $(CONFIG) replica_match --corner tt,ss_cold,ff_hot --at vctrl=0.1,0.3,0.6 --samples 0 -j 2 \
	  --out build/replica_match

blocks:
	signoff sim $(CONFIG) bias_block --corner tt
	signoff sim $(CONFIG) v2i_block --corner tt --at vctrl=0.3
	signoff sim $(CONFIG) conv_block --corner tt

# each block's shortest bench once at the crossings of crossings/crossings.toml; every
# step runs even when one fails, and each log says what failed
CROSSINGS = ss_cold_high_supply ff_hot_low_supply ss_low_passives ff_high_passives fs sf
CROSSING_BENCHES = bias_block conv_block fixed_code osc

# start-up under mismatch where the passives work against the transistors; defined ahead of the
# rule, whose prerequisites make expands as it reads them
MISMATCH_CROSSINGS = ss_low_passives ff_high_passives

crossings: $(addprefix crossing-,$(CROSSINGS)) $(addprefix crossing-mismatch-,$(MISMATCH_CROSSINGS)) crossing-tuning \
  crossing-startup

# the crossings' tuning row at ss, 1.62 V, 70 C, high R and C, then tuning at both supplies and
# both temperatures with each corner's process and passives
crossing-tuning:
	mkdir -p build/crossings
	-signoff sim crossings/crossings.toml tuning --corner ss_hot_low_supply --samples 0 -j 1 \
	  --out build/crossings/tuning_row > build/crossings/tuning_row.log 2>&1
	-signoff sim crossings/crossings.toml tuning --corner tt,ss_cold,ff_hot --at vdd=1.62,1.98 --at temp=0,70 \
	  --samples 0 -j 6 --out build/crossings/tuning > build/crossings/tuning.log 2>&1

# the crossings' rows of start-up against the settled frequency, 20 us from en: at the top of the
# control range with low R and C, then at its bottom at the crossings of supply and passives and at sf
crossing-startup:
	mkdir -p build/crossings
	-signoff sim crossings/crossings.toml startup_settled --corner ss_low_passives,ff_hot_low_supply \
	  --at vctrl=0.535,0.57 --samples 0 -j 4 --out build/crossings/startup > build/crossings/startup.log 2>&1
	-signoff sim crossings/crossings.toml startup_settled \
	  --corner ss_cold_high_supply,ff_hot_low_supply,ss_low_passives,ff_high_passives,sf \
	  --at vctrl=0.1 --samples 0 -j 5 --out build/crossings/startup_bottom > build/crossings/startup_bottom.log 2>&1

# the crossings' row of the replica loop's phase margin at ss, 1.98 V, 0 C, high R and C alone;
# make crossings judges it in the loop run of crossing-ss_cold_high_supply
crossing-replica-loop:
	mkdir -p build/crossings
	-signoff sim crossings/crossings.toml replica_loop --corner ss_cold_high_supply --at vctrl=0.1 \
	  --samples 0 -j 1 --out build/crossings/replica_loop > build/crossings/replica_loop.log 2>&1

# start-up (osc) over the control range at the three corners and the four crossings of supply
# and passives
STARTUP_CORNERS = tt,ss_cold,ff_hot,ss_cold_high_supply,ff_hot_low_supply,ss_low_passives,ff_high_passives
startup-sweep:
	mkdir -p build/crossings
	-signoff sim crossings/crossings.toml osc --corner $(STARTUP_CORNERS) \
	  --at vctrl=0.1,0.3,0.45,0.5,0.55,0.6 --samples 0 -j 8 --out build/crossings/startup_sweep \
	  > build/crossings/startup_sweep.log 2>&1

crossing-mismatch-%:
	mkdir -p build/crossings
	-signoff sim crossings/crossings.toml osc --corner $* --at vctrl=0.1,0.3 --samples 10 \
	  --out build/crossings/$*_mismatch > build/crossings/$*_mismatch.log 2>&1

crossing-%:
	mkdir -p build/crossings
	-signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $* --samples 0 -j 1 \
	  --out build/crossings/$* > build/crossings/$*.log 2>&1
	-signoff sim crossings/crossings.toml v2i_block --corner $* --at vctrl=0.3 --samples 0 -j 1 \
	  --out build/crossings/$*_v2i > build/crossings/$*_v2i.log 2>&1
	-signoff sim crossings/crossings.toml v2i_loop replica_loop --corner $* --at vctrl=0.1,0.6 \
	  --samples 0 -j 1 --out build/crossings/$*_loops > build/crossings/$*_loops.log 2>&1

# frequency at code 32 against 27 C and 1.8 V of the same process, fixed_code bench
DRIFT_PROCESSES = tt ss_cold ff_hot fs sf

drift: $(addprefix drift-,$(DRIFT_PROCESSES))

drift-%:
	mkdir -p build/drift
	signoff sim crossings/crossings.toml fixed_code --corner $* --at vdd=1.8 --at temp=27 \
	  --samples 0 -j 1 --out build/drift/$*_reference > build/drift/$*_reference.log 2>&1
	signoff sim crossings/crossings.toml fixed_code --corner $* --at vdd=1.62,1.98 --at temp=0,70 \
	  --samples 0 -j 1 --out build/drift/$* > build/drift/$*.log 2>&1

clean:
	rm -rf build
