# koktail build and checks

PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/koktail.toml
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
LEAVES := kt_bitcell kt_predec kt_wldrv kt_boost kt_phase kt_precharge kt_sense kt_wdrv
NETLISTS := $(LEAVES:%=build/netlists/%.spice)

.PHONY: all netlists pattern signoff test write-time-sf write-margin clean

all: netlists

netlists: $(NETLISTS)

# xschem wants a ~/.xschem folder, and keeps its undo buffer in memory so that
# several netlisting runs can start in the same second.
build/netlists/%.spice: cells/%.sch
	@mkdir -p build/netlists "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlists $<
	@test -s $@

pattern: netlists
	signoff sim $(CONFIG) pattern --corner tt

signoff: netlists
	signoff run $(CONFIG)

test: netlists
	python3 -m unittest discover -s tests -p 'test_*.py' -v

# Recorded runs, too long for CI. Each writes what signoff printed into runs/, failures too.
write-time-sf: netlists
	@mkdir -p runs
	@echo "# Written by make write-time-sf: bench write_time, 40 mismatch runs at sf_cold, schematic" > runs/write_time_sf_cold.txt
	signoff sim $(CONFIG) write_time --corner sf_cold --samples 40 --out build/signoff/write_time_sf \
		2>&1 | tee -a runs/write_time_sf_cold.txt

write-margin: netlists
	@mkdir -p runs
	@echo "# Written by make write-margin: bench cell_margin at ss_cold, sf_cold and ff_hot, schematic" > runs/cell_margin.txt
	signoff sim $(CONFIG) cell_margin --corner ss_cold,sf_cold,ff_hot --out build/signoff/write_margin \
		2>&1 | tee -a runs/cell_margin.txt
	for corner in ss_cold sf_cold ff_hot; do \
		echo "== $$corner"; grep -E '^[a-z_0-9]+ = ' build/signoff/write_margin/spec/cell_margin/$$corner/run.log; \
	done | tee -a runs/cell_margin.txt

clean:
	rm -rf build
