# lightshare modulator: netlists, main job and checks
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := amp bias clkgen comparator presetgen tgate tgate_lvt tgate_out
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON ?= python3

.PHONY: all build main check test signoff clean overrange input-cm o2-load cpu-cost crossings tone tone-slow sweeps

all: build

build: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem, and several
# instances started together need the undo buffer in memory
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; exit 1; }

main: build layout
	signoff sim signoff/modulator.toml mod_ramp --corner tt
	$(PYTHON) -m lightshare.post ramp --delay 1.5 --every 20 --plot doc/ramp_tt.png \
		build/signoff/modulator.sim.mod_ramp/spec/mod_ramp/tt/bitstream.txt

test:
	$(PYTHON) -m pytest -q tests

signoff: build layout
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || exit 1; \
	done

check: test signoff

# over-range recovery on transistors at tt, about an hour of one core
overrange: build layout
	signoff sim sweeps/modulator_sweeps.toml overrange --corner tt

# input pair gm against input common mode, slow-cold and fast-hot
input-cm: build layout
	for corner in ss_cold ff_hot; do \
		signoff sim sweeps/modulator_sweeps.toml input_cm --corner $$corner --schematic \
			--out build/signoff/input_cm_$$corner || exit 1; \
	done

# two-stage margin with 0 to 1 pF more on o2 at ss_cold
o2-load: build layout
	signoff sim sweeps/modulator_sweeps.toml amp_ac --corner ss_cold --at c_o2_extra=0,0.5p,1p

# each block's shortest bench at the four crossing corners, with the settle
# and wakeup benches, about two hours of CPU on four cores
CROSSINGS := ss_hot,ff_hot_low,ss_rc_low_cold,ff_rc_high_hot
crossings: build layout
	-signoff sim sweeps/crossings.toml amp_loop startup tgate clkgen comparator powerdown settle wakeup \
		--corner $(CROSSINGS) -j 4 --out build/signoff/crossings

# -6 dBFS tone records on transistors beside the model on the same input, in
# octaves from fs/256 to fs/8: tone-slow takes the 256 kHz records at tt and
# ss_cold, tone those two and the 1.024 MHz record at ss_cold. A record takes
# two to five hours of one core, so it is made only where its bitstream.txt is
# missing under build/signoff (delete the folder to make it again).
# TONE_RECORDS=DIR reads finished records from DIR/tone_slow_tt and so on
# instead and never starts one there. The model's parameters are measured
# again at each record's corner, five to ten minutes of CPU each.
TONE_RECORDS ?= build/signoff
TONE_COMMIT ?=
tone_record = $(TONE_RECORDS)/$(1)_$(2)/spec/$(1)/$(2)/bitstream.txt
model_parameters = build/signoff/model_parameters_$(1)/spec/model_parameters/$(1)/parameters.json
measure_parameters = signoff sim sweeps/modulator_sweeps.toml model_parameters --corner $(1) \
	--out build/signoff/model_parameters_$(1)
ifeq ($(TONE_RECORDS),build/signoff)
make_record = test -s $(call tone_record,$(1),$(2)) || { \
	signoff sim sweeps/modulator_sweeps.toml $(1) --corner $(2) --out build/signoff/$(1)_$(2) && \
	git describe --always --dirty > build/signoff/$(1)_$(2)/commit.txt; }
else
make_record = test -s $(call tone_record,$(1),$(2)) || { echo "no record $(call tone_record,$(1),$(2))"; exit 1; }
endif
compare_record = --record $(call tone_record,$(1),$(2)) $(call model_parameters,$(2))
TONE_COMPARE := $(PYTHON) -m lightshare.tone_compare $(if $(TONE_COMMIT),--commit "$(TONE_COMMIT)")

tone-slow: build layout
	$(call make_record,tone_slow,tt)
	$(call make_record,tone_slow,ss_cold)
	$(call measure_parameters,tt)
	$(call measure_parameters,ss_cold)
	$(TONE_COMPARE) $(call compare_record,tone_slow,tt) $(call compare_record,tone_slow,ss_cold) \
		--plot build/tone_slow_spectra.png > build/tone_slow_compare.txt; \
		status=$$?; cat build/tone_slow_compare.txt; exit $$status

tone: build layout
	$(call make_record,tone_slow,tt)
	$(call make_record,tone_slow,ss_cold)
	$(call make_record,tone_fast,ss_cold)
	$(call measure_parameters,tt)
	$(call measure_parameters,ss_cold)
	$(TONE_COMPARE) $(call compare_record,tone_slow,tt) $(call compare_record,tone_slow,ss_cold) \
		$(call compare_record,tone_fast,ss_cold) --plot doc/tone_spectra.png > build/tone_compare.txt; \
		status=$$?; cat build/tone_compare.txt; exit $$status

# SNDR against amplitude from the model with every term on, at each corner and
# speed, with the dynamic range and Schreier's figure of merit; the parameters
# come from each corner's block benches and the power from the power bench at
# each corner and speed (1.024 MHz: fast high, 24 periods of reset). signoff
# sim exits 1 where a power run misses the 256 kHz row's 150 uW, as ff_hot does
# at 1.024 MHz, so its status is not taken: lightshare.sweeps fails instead
# where a run left no p_total_uw.
SWEEP_CORNERS := tt ss_cold ff_hot
POWER_FAST := --at fast=1 --at fs=1.024meg --at reset_periods=24 --at periods=56
sweeps: build layout
	for corner in $(SWEEP_CORNERS); do \
		$(call measure_parameters,$$corner) || exit 1; \
		signoff sim signoff/modulator.toml power --corner $$corner --out build/signoff/power_$${corner}_slow; \
		signoff sim signoff/modulator.toml power --corner $$corner $(POWER_FAST) \
			--out build/signoff/power_$${corner}_fast; \
	done
	$(PYTHON) -m lightshare.sweeps --commit "commit $$(git describe --always --dirty)" \
		$(foreach corner,$(SWEEP_CORNERS),--parameters $(corner)=$(call model_parameters,$(corner)) \
		--power $(corner):slow=build/signoff/power_$(corner)_slow \
		--power $(corner):fast=build/signoff/power_$(corner)_fast) \
		--plot doc/sndr_vs_amplitude.png > build/sweeps.txt; status=$$?; cat build/sweeps.txt; exit $$status

# CPU seconds of one sample period, by difference: mod_dc at tt on one thread
# with 60 periods and with none, so that model loading, the operating point
# and the power-down start cancel. Both post scripts fail on so short a
# record, which is expected here.
cpu-cost: build
	-/usr/bin/time -f '%U %S' -o build/cpu_cost_0.txt \
		signoff sim signoff/modulator.toml mod_dc --corner tt --at periods=0 --out build/signoff/cpu_cost_0
	-/usr/bin/time -f '%U %S' -o build/cpu_cost_60.txt \
		signoff sim signoff/modulator.toml mod_dc --corner tt --at periods=60 --out build/signoff/cpu_cost_60
	@awk 'FNR == 1 {file++} {last[file] = $$0} END { \
		split(last[1], idle, " "); split(last[2], busy, " "); \
		printf "cpu_s_per_period = %.2f\n", (busy[1] + busy[2] - idle[1] - idle[2]) / 60}' \
		build/cpu_cost_0.txt build/cpu_cost_60.txt

clean:
	rm -rf build

# amplifier layout, drawn in Magic batch from the current amp netlist
.PHONY: layout layout-plot coupling
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/amp.gds

build/layout/amp.gds: layout/amp.tcl build/xschem/amp.spice
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/amp.tcl < /dev/null > build/layout/amp.log 2>&1
	@test -s $@ || { echo "layout/amp.tcl wrote no $@, see build/layout/amp.log"; exit 1; }

# small picture of the cell for the docs
layout-plot: build/layout/amp.gds
	klayout -zz -r layout/plot.py -rd gds=build/layout/amp.gds -rd png=doc/amp_layout.png

# coupling between the nets of the extracted amplifier, summed per pair, with
# the unbalanced pairs and the signal coupling onto bias and CM nets
coupling: build/layout/amp.gds
	signoff extract signoff/modulator.toml amp --to build/extract
	$(PYTHON) layout/coupling.py --all build/extract/amp.spice
