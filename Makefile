# lightshare modulator: netlists, main job and checks
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := amp bias clkgen comparator tgate tgate_lvt
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON ?= python3

.PHONY: all build main check test signoff clean

all: build

build: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem, and several
# instances started together need the undo buffer in memory
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; exit 1; }

main: build
	signoff sim signoff/modulator.toml mod_ramp --corner tt
	$(PYTHON) -m lightshare.post ramp --delay 1.5 --plot doc/ramp_tt.png \
		build/signoff/modulator/spec/mod_ramp/tt/bitstream.txt

test:
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || exit 1; \
	done

check: test signoff

clean:
	rm -rf build
