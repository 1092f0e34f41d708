# koktail build and checks

PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/koktail.toml
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
LEAVES := kt_bitcell kt_predec kt_wldrv kt_boost kt_phase kt_precharge kt_sense kt_wdrv
NETLISTS := $(LEAVES:%=build/netlists/%.spice)

.PHONY: all netlists layout rules layout-png pattern signoff test write-time-sf write-margin crossings crossings-blocks crossings-read crossings-hold crossings-pattern clean
JOBS ?= $(shell nproc)
PYTHON_EXE ?= /opt/eda/bin/python

all: netlists layout

netlists: $(NETLISTS)

# xschem wants a ~/.xschem folder, and keeps its undo buffer in memory so that
# several netlisting runs can start in the same second.
build/netlists/%.spice: cells/%.sch
	@mkdir -p build/netlists "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlists $<
	@test -s $@

pattern: netlists layout
	signoff sim $(CONFIG) pattern --corner tt

signoff: netlists layout
	signoff run $(CONFIG)

test: netlists
	python3 -m unittest discover -s tests -p 'test_*.py' -v

# Recorded runs, too long for CI. Each writes what signoff printed into runs/, failures too.
write-time-sf: netlists
	@mkdir -p runs
	@echo "# Written by make write-time-sf: bench write_time, 40 mismatch runs at sf_cold, schematic" > runs/write_time_sf_cold.txt
	signoff sim $(CONFIG) write_time --corner sf_cold --samples 40 -j $(JOBS) --out build/signoff/write_time_sf \
		2>&1 | tee -a runs/write_time_sf_cold.txt

write-margin: netlists
	@mkdir -p runs
	@echo "# Written by make write-margin: bench cell_margin at ss_cold, sf_cold and ff_hot, schematic" > runs/cell_margin.txt
	signoff sim $(CONFIG) cell_margin --corner ss_cold,sf_cold,ff_hot -j $(JOBS) --out build/signoff/write_margin \
		2>&1 | tee -a runs/cell_margin.txt
	for corner in ss_cold sf_cold ff_hot; do \
		echo "== $$corner"; grep -E '^[a-z_0-9]+ = ' build/signoff/write_margin/spec/cell_margin/$$corner/run.log; \
	done | tee -a runs/cell_margin.txt

layout: build/gds/kt_array.gds

# The script runs Magic's DRC and exits non-zero on any error, after writing the GDS.
build/gds/kt_array.gds: layout/kt_array.tcl
	@mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc $< \
		|| { rm -f $@; exit 1; }
	@test -s $@

# Our own LU.b and wide-metal spacing measurement on the drawn array; any violation fails.
rules: layout
	$(PYTHON_EXE) layout/rules.py build/gds/kt_array.gds | tee build/gds/kt_array.rules.txt
	@grep -qx 'violations = 0' build/gds/kt_array.rules.txt

layout-png: layout
	$(PYTHON_EXE) layout/plot_layout.py build/gds/kt_array.gds doc/kt_array_layout.png

# The crossings of the ranges that no corner holds (benches/crossings.toml): every block bench at each
# one, the read slice with two mismatch draws, the static hold at 0.85 V, and the whole pattern at the
# low-supply hot crossing and the two of highest boost. Failures are recorded too, so each run goes on
# after one that fails.
CROSSINGS := ss_cold_hv,ff_hot_lv,sf_cold_hv,fs_hot_lv,ff_hot_capwcs,fs_hot_capwcs,ss_cold_capbcs,sf_cold_capbcs
CROSSING_PATTERN := ff_hot_lv,ss_cold_hv,fs_hot_capwcs
CROSSING_RECORD = @mkdir -p runs; echo "\# Written by make $@: benches/crossings.toml through signoff sim; the array is extracted where a bench names it" > runs/$@.txt

crossings: crossings-blocks crossings-read crossings-hold crossings-pattern

crossings-blocks: netlists
	$(CROSSING_RECORD)
	-signoff sim benches/crossings.toml cell_margin row_periph column_periph --corner $(CROSSINGS) \
		-j $(JOBS) --out build/signoff/$@ 2>&1 | tee -a runs/$@.txt

crossings-read: netlists
	$(CROSSING_RECORD)
	-signoff sim benches/crossings.toml read_mc --corner $(CROSSINGS) --samples 2 \
		-j $(JOBS) --out build/signoff/$@ 2>&1 | tee -a runs/$@.txt

crossings-hold: netlists
	$(CROSSING_RECORD)
	-signoff sim benches/crossings.toml hold_margin --corner $(CROSSINGS) --at vret=0.85 \
		-j $(JOBS) --out build/signoff/$@ 2>&1 | tee -a runs/$@.txt

crossings-pattern: netlists layout
	$(CROSSING_RECORD)
	-signoff sim benches/crossings.toml pattern --corner $(CROSSING_PATTERN) \
		-j $(JOBS) --out build/signoff/$@ 2>&1 | tee -a runs/$@.txt

clean:
	rm -rf build
