# ------------------------------------------------------------------------------
# Makefile  Caspar-TIA benches, tests and sign-off
# ------------------------------------------------------------------------------
CONFIG      ?= signoff/caspar_tia.toml
CORNER      ?= tt
BENCH       ?= pulse
PYTHON      ?= python3
PYTHON_EXE  ?= python3
SIGNOFF_OUT ?= build/signoff
MAGICRC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS     := $(patsubst layout/%.tcl,build/gds/%.gds,$(filter-out layout/draw.tcl,$(wildcard layout/*.tcl)))

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := pulse cdet_sweep jitter linearity power train stability startup

.PHONY: all pulse sim $(filter-out pulse,$(BENCHES)) test check signoff layout current-paths plot plots crossings overload code-change gain-map code-ranges package-sweep power-corners disc-runs disc-benches disc-model threshold-codes clean

all: check

# main job: pulse bench at the typical corner
pulse: layout
	signoff sim $(CONFIG) pulse --corner $(CORNER)

# any bench at any corner
sim: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

$(filter-out pulse,$(BENCHES)): layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

# drawn blocks, each from its Magic script
layout: $(LAYOUTS)

# Magic exits 0 even when the script stops on an error, so the GDS is
# removed first and must exist afterwards.
build/gds/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(dir $@)
	rm -f $@ $(@:.gds=.paths)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >$(@:.gds=.log) 2>&1 || true
	@test -s $@ || { tail -20 $(@:.gds=.log); echo "layout: no $@"; exit 1; }

# main current paths of every drawn block against the kit's ratings
current-paths: layout
	$(PYTHON) layout/current_paths.py $(LAYOUTS)

# layout plots for the documents
plot: $(patsubst build/gds/%.gds,doc/%_layout.png,$(LAYOUTS))

doc/%_layout.png: build/gds/%.gds doc/plot_layout.py
	$(PYTHON_EXE) doc/plot_layout.py $< $@

# datasheet plots and tables from the sign-off runs and the gain map
# Both scripts run even when one fails, so that every missing run is named.
plots: plot
	@status=0; \
	$(PYTHON) doc/characteristics.py --channel-run $(SIGNOFF_OUT)/caspar_tia --core-run $(SIGNOFF_OUT)/caspar_tia_core \
	  --gain-map $(GAIN_MAP_OUT) --code-ranges $(CODE_RANGES_OUT) \
	  --package-sweep $(PACKAGE_SWEEP_OUT) --bond-inductances $(subst $(space),$(comma),$(BOND_INDUCTANCES)) \
	  --output doc || status=1; \
	$(PYTHON) doc/plots.py --gain-map $(GAIN_MAP_OUT) --signoff $(SIGNOFF_OUT)/caspar_tia --output doc \
	  --corners $(SIGNOFF_CORNERS) --cdet $(GAIN_MAP_CDET) --codes $(GAIN_MAP_CODES) || status=1; \
	$(PYTHON) doc/disc_tables.py --disc-run $(DISC_OUT) --model-run $(DISC_MODEL_OUT) --threshold-codes $(THRESHOLD_CODES_OUT) --output doc || status=1; \
	exit $$status

signoff: layout
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: test current-paths signoff
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

# ------------------------------------------------------------------------------
# Runs outside CI
# ------------------------------------------------------------------------------
JOBS             ?= 2
comma            := ,
space            := $(subst ,, )

# A run whose rows may miss by design: the command, its log and its exit
# status are kept beside its folder, and the caller checks its figures.
define recorded_run
	@mkdir -p $(dir $(2))
	@echo "$(1)"
	@{ $(1); echo $$? > $(2).status; } 2>&1 | tee $(2).log
	@echo "signoff exited with $$(cat $(2).status); the log is $(2).log"
endef
OUTSIDE_CONFIG   := crossings/caspar_tia_crossings.toml
CROSSINGS        := ss_cold_1v7,ss_cold_1v9,ff_hot_1v7,ff_cold_1v9,ss_cold_1v7_res_cap_low,ff_hot_1v9_res_cap_high,tt_cold_1v8,tt_hot_1v8
CROSSING_BENCHES := quiescent pulse cdet_sweep stability disc_hits disc_jitter disc_threshold package_hits
SIGNOFF_CORNERS  := tt,ss_cold,ff_hot
CROSSINGS_OUT    ?= build/crossings
OVERLOAD_OUT     ?= build/overload
CODE_CHANGE_OUT  ?= build/code_change
GAIN_MAP_OUT     ?= build/gain_map
GAIN_MAP_CDET    := 0.5p,1p,1.8p,2.8p,3.8p
GAIN_MAP_CODES   := 1,2,4,7

CROSSINGS_RUN = signoff sim $(OUTSIDE_CONFIG) $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out $(CROSSINGS_OUT)

# crossing corners, then doc/crossings.rst from the run
# The datasheet is written even when a run fails, so that the failure is
# recorded, and the target then exits with signoff's status.
crossings: layout
	$(call recorded_run,$(CROSSINGS_RUN),$(CROSSINGS_OUT))
	$(PYTHON) crossings/crossings_datasheet.py --config $(OUTSIDE_CONFIG) --corners $(CROSSINGS) \
	  --benches "$(CROSSING_BENCHES)" --out $(CROSSINGS_OUT) --log $(CROSSINGS_OUT).log \
	  --command "$(CROSSINGS_RUN)" --output doc/crossings.rst
	@exit $$(cat $(CROSSINGS_OUT).status)

# charge gain over detector capacitance and gain code
# The limit of charge_gain is meant for code 1, and code 7 falls below it on a
# large detector, so signoff prints a miss and exits with 1. The status is
# recorded, and the target fails only when a run folder, its waveform or its
# gain is missing.
GAIN_MAP_RUN = signoff sim signoff/caspar_tia.toml pulse --corner $(SIGNOFF_CORNERS) --samples 0 \
	--at cdet=$(GAIN_MAP_CDET) --at gain_code=$(GAIN_MAP_CODES) -j $(JOBS) --out $(GAIN_MAP_OUT)

gain-map: layout
	$(call recorded_run,$(GAIN_MAP_RUN),$(GAIN_MAP_OUT))
	$(PYTHON) doc/plots.py --check-gain-map --gain-map $(GAIN_MAP_OUT) --corners $(SIGNOFF_CORNERS) \
	  --cdet $(GAIN_MAP_CDET) --codes $(GAIN_MAP_CODES)

# linear charge range of each gain code, 3 to 40 fC on 1.8 pF
CODE_RANGES_OUT ?= build/code_ranges
code-ranges: layout
	signoff sim $(OUTSIDE_CONFIG) charge_sweep --corner $(SIGNOFF_CORNERS) --samples 0 \
	  --at gain_code=$(GAIN_MAP_CODES) -j $(JOBS) --out $(CODE_RANGES_OUT)

# crosstalk of two channels against the bond wires' inductance
# The crosstalk row is meant for 1 nH, and 3 nH misses it at tt and ff_hot, so
# signoff exits with 1. The status is recorded, and the target fails only
# when a run printed no crosstalk.
PACKAGE_SWEEP_OUT ?= build/package_sweep
BOND_INDUCTANCES  := 0.5n 1n 2n 3n
PACKAGE_SWEEP_RUN = signoff sim signoff/caspar_tia.toml package_pair --corner $(SIGNOFF_CORNERS) --samples 0 \
	--at bond_inductance=$(subst $(space),$(comma),$(BOND_INDUCTANCES)) -j $(JOBS) --out $(PACKAGE_SWEEP_OUT)

package-sweep: layout
	$(call recorded_run,$(PACKAGE_SWEEP_RUN),$(PACKAGE_SWEEP_OUT))
	@for corner in $(subst $(comma), ,$(SIGNOFF_CORNERS)); do for inductance in $(BOND_INDUCTANCES); do \
	  grep -q "^package_pair $$corner bond_inductance=$$inductance: crosstalk_pct=" $(PACKAGE_SWEEP_OUT).log \
	    || { echo "package-sweep: no crosstalk at $$corner, $$inductance"; exit 1; }; \
	done; done

# supply power at every sign-off corner
# The power row holds at tt alone, and ff_hot at 1.9 V draws more than its
# limit, so signoff prints a miss there and exits with 1. The status is
# recorded, and the target fails only when a corner printed no power.
POWER_OUT ?= build/power_corners
POWER_RUN = signoff sim signoff/caspar_tia.toml power --corner $(SIGNOFF_CORNERS) -j $(JOBS) --out $(POWER_OUT)

power-corners: layout
	$(call recorded_run,$(POWER_RUN),$(POWER_OUT))
	@for corner in $(subst $(comma), ,$(SIGNOFF_CORNERS)); do \
	  grep -q "^power $$corner: .*power_mw=" $(POWER_OUT).log || { echo "power-corners: no power at $$corner"; exit 1; }; \
	done

# discriminator benches and the model at the sign-off corners, with the
# threshold spread's 30 samples, for the datasheet's discriminator tables
# disc_power is meant for tt alone and may miss elsewhere, so the status is
# recorded, and the target fails only when a bench printed nothing.
# The model bench runs into a folder of its own, so either run can be
# repeated alone.
DISC_OUT       ?= build/disc
DISC_MODEL_OUT ?= build/disc_model
DISC_BENCHES   := disc_hits disc_jitter disc_threshold disc_cap disc_power package_hits
DISC_RUN = signoff sim signoff/caspar_tia.toml $(DISC_BENCHES) --corner $(SIGNOFF_CORNERS) -j $(JOBS) --out $(DISC_OUT)
DISC_MODEL_RUN = signoff sim signoff/caspar_tia.toml model --corner $(SIGNOFF_CORNERS) -j $(JOBS) --out $(DISC_MODEL_OUT)

disc-runs: disc-benches disc-model

disc-benches: layout
	$(call recorded_run,$(DISC_RUN),$(DISC_OUT))
	@for corner in $(subst $(comma), ,$(SIGNOFF_CORNERS)); do for bench in $(DISC_BENCHES); do \
	  grep -Eq "^$$bench $$corner( mismatch)?: " $(DISC_OUT).log || { echo "disc-benches: $$bench printed nothing at $$corner"; exit 1; }; \
	done; done

disc-model: layout
	$(call recorded_run,$(DISC_MODEL_RUN),$(DISC_MODEL_OUT))
	@for corner in $(subst $(comma), ,$(SIGNOFF_CORNERS)); do \
	  grep -q "^model $$corner: " $(DISC_MODEL_OUT).log || { echo "disc-model: the model printed nothing at $$corner"; exit 1; }; \
	done

# threshold against the threshold code at the sign-off corners
THRESHOLD_CODES_OUT ?= build/threshold_codes
THRESHOLD_CODES     := 0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15

threshold-codes: layout
	signoff sim signoff/caspar_tia.toml disc_threshold --corner $(SIGNOFF_CORNERS) --samples 0 \
	  --at threshold_code=$(THRESHOLD_CODES) -j $(JOBS) --out $(THRESHOLD_CODES_OUT)

# 200 fC overload and its recovery
overload: layout
	signoff sim $(OUTSIDE_CONFIG) overload --corner $(SIGNOFF_CORNERS) -j $(JOBS) --out $(OVERLOAD_OUT)

# settling after each change of gain code
code-change: layout
	signoff sim $(OUTSIDE_CONFIG) code_change --corner $(SIGNOFF_CORNERS) -j $(JOBS) --out $(CODE_CHANGE_OUT)

clean:
	rm -rf build
