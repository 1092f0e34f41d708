# koktail build and checks

PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/koktail.toml
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
LEAVES := kt_bitcell kt_predec kt_wldrv kt_boost kt_phase kt_precharge kt_sense kt_wdrv
NETLISTS := $(LEAVES:%=build/netlists/%.spice)

.PHONY: all netlists layout rules layout-png cosim pattern signoff test write-time-sf write-margin crossings crossings-blocks crossings-read crossings-hold crossings-pattern model-params retention-level hold-temperature retention-sweep retention-current plots clean
JOBS ?= $(shell nproc)
# The tree that a record in runs/ was made on, with -dirty where it held changes not yet committed.
TREE = $(shell git rev-parse --short HEAD 2>/dev/null || echo unknown)$(shell git diff --quiet HEAD -- 2>/dev/null || echo -dirty)
PYTHON_EXE ?= /opt/eda/bin/python

all: netlists layout

netlists: $(NETLISTS) build/netlists/kt_wldrv_fold.spice

# The wordline driver with its devices at m={copies}, which the slices fold their left-out rows' drivers into
# (netlist/gen_core.py).
build/netlists/kt_wldrv_fold.spice: build/netlists/kt_wldrv.spice netlist/gen_fold.py
	python3 netlist/gen_fold.py $< $@

# xschem wants a ~/.xschem folder, and keeps its undo buffer in memory so that
# several netlisting runs can start in the same second.
build/netlists/%.spice: cells/%.sch
	@mkdir -p build/netlists "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlists $<
	@test -s $@

# Both parts of the pattern side by side at tt
PATTERN_OUT ?= build/signoff/pattern

pattern: netlists layout cosim
	signoff sim $(CONFIG) pattern --corner tt --at part=1,2 -j 2 --out $(PATTERN_OUT)

# kt_ctrl and kt_bist compiled by Verilator for ngspice's d_cosim, which the pattern deck loads.
# vlnggen exits with status 0 even where Verilator or the compiler failed, so the folder is emptied
# first, the library must exist afterwards, and its port lines must be those the deck wires.
cosim:
	rm -rf build/cosim
	@mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen ../../benches/cosim/kt_ctrl_cosim.v ../../rtl/kt_ctrl.sv ../../rtl/kt_bist.sv
	@test -s build/cosim/kt_ctrl_cosim.so || { echo "cosim: vlnggen built no library" >&2; exit 1; }
	grep -hv '^/\*' build/cosim/kt_ctrl_cosim_obj_dir/inputs.h build/cosim/kt_ctrl_cosim_obj_dir/outputs.h \
		| diff <(grep -v '^#' benches/cosim/ports.txt) - || { rm -f build/cosim/kt_ctrl_cosim.so; exit 1; }

signoff: netlists layout
	signoff run $(CONFIG)

test: netlists cosim
	python3 -m unittest discover -s tests -p 'test_*.py' -v

# Recorded runs, too long for CI. Each writes what signoff printed into runs/, failures too.
write-time-sf: netlists
	@mkdir -p runs
	@echo "# Written by make write-time-sf: bench write_time, 40 mismatch runs at sf_cold, schematic on the tree of $(TREE)" > runs/write_time_sf_cold.txt
	signoff sim $(CONFIG) write_time --corner sf_cold --samples 40 -j $(JOBS) --out build/signoff/write_time_sf \
		2>&1 | tee -a runs/write_time_sf_cold.txt

write-margin: netlists
	@mkdir -p runs
	@echo "# Written by make write-margin: bench cell_margin at ss_cold, sf_cold and ff_hot, schematic on the tree of $(TREE)" > runs/cell_margin.txt
	signoff sim $(CONFIG) cell_margin --corner ss_cold,sf_cold,ff_hot -j $(JOBS) --out build/signoff/write_margin \
		2>&1 | tee -a runs/cell_margin.txt
	for corner in ss_cold sf_cold ff_hot; do \
		echo "== $$corner"; grep -E '^[a-z_0-9]+ = ' build/signoff/write_margin/spec/cell_margin/$$corner/run.log; \
	done | tee -a runs/cell_margin.txt

# Drawn blocks, each written by its own script; the periphery and the core read their blocks' GDS.
DRAWN := kt_array kt_wldrv kt_rowdrv kt_column kt_columns kt_control koktail_periphery koktail_core
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(DRAWN:%=build/gds/%.gds) build/lef/koktail_core.lef

# Each script runs Magic's DRC and exits non-zero on any error, after writing its GDS (the core's script
# runs none, and writes the LEF too).
define magic_run
	@mkdir -p build/gds build/lef
	$(MAGIC) $< || { rm -f $@; exit 1; }
	@test -s $@
endef

build/gds/kt_array.gds: layout/kt_array.tcl
	$(magic_run)
build/gds/kt_rowdrv.gds build/gds/kt_wldrv.gds &: layout/kt_wldrv.tcl
	$(magic_run)
build/gds/kt_columns.gds build/gds/kt_column.gds &: layout/kt_column.tcl
	$(magic_run)
build/gds/kt_control.gds: layout/kt_control.tcl
	$(magic_run)
build/gds/koktail_periphery.gds: layout/koktail_periphery.tcl build/gds/kt_rowdrv.gds build/gds/kt_columns.gds build/gds/kt_control.gds
	$(magic_run)
build/gds/koktail_core.gds build/lef/koktail_core.lef &: layout/koktail_core.tcl build/gds/kt_array.gds build/gds/koktail_periphery.gds
	$(magic_run)

# Our own LU.b and wide-metal spacing measurement on every drawn GDS; any violation fails.
rules: layout
	@for cell in $(DRAWN); do \
		echo "== $$cell"; \
		$(PYTHON_EXE) layout/rules.py build/gds/$$cell.gds | tee build/gds/$$cell.rules.txt || exit 1; \
		grep -qx 'violations = 0' build/gds/$$cell.rules.txt || exit 1; \
	done

layout-png: layout
	$(PYTHON_EXE) layout/plot_layout.py build/gds/kt_array.gds doc/kt_array_layout.png
	$(PYTHON_EXE) layout/plot_layout.py build/gds/koktail_core.gds doc/koktail_core_layout.png

# The crossings of the ranges that no corner holds (benches/crossings.toml): every block bench at each
# one, the read slice with two mismatch draws, the static hold at 0.85 V, and the whole pattern at the
# low-supply hot crossing and the two of highest boost. Failures are recorded too, so each run goes on
# after one that fails.
CROSSINGS := ss_cold_hv,ff_hot_lv,sf_cold_hv,fs_hot_lv,ff_hot_capwcs,fs_hot_capwcs,ss_cold_capbcs,sf_cold_capbcs
CROSSING_PATTERN := ff_hot_lv,ss_cold_hv,fs_hot_capwcs
CROSSING_RECORD = @mkdir -p runs; echo "\# Written by make $@: benches/crossings.toml through signoff sim; the array is extracted where a bench names it on the tree of $(TREE)" > runs/$@.txt

crossings: crossings-blocks crossings-read crossings-hold crossings-pattern

crossings-blocks: netlists
	$(CROSSING_RECORD)
	-signoff sim benches/crossings.toml cell_margin row_periph row_settle column_periph --corner $(CROSSINGS) \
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
	-signoff sim benches/crossings.toml pattern --corner $(CROSSING_PATTERN) --at part=1,2 \
		-j $(JOBS) --out build/signoff/$@ 2>&1 | tee -a runs/$@.txt

# The timed model's parameters at the five corners, from the model bench. A corner whose bench fails
# leaves no file behind, so nothing stale is copied into model/params/.
MODEL_CORNERS := tt,ss_cold,ff_hot,sf_cold,fs_hot
MODEL_JOBS ?= 3
MODEL_OUT ?= build/signoff/model_params

# The bench fails where the retention level that it derives differs from the committed one; here it only
# says so, since this target writes the new level.
model-params: netlists layout
	rm -f build/model/koktail_*.svh
	MODEL_PARAMS_UPDATE=1 signoff sim $(CONFIG) model --corner $(MODEL_CORNERS) -j $(MODEL_JOBS) --out $(MODEL_OUT)
	@mkdir -p model/params
	for corner in $$(echo $(MODEL_CORNERS) | tr , ' '); do cp build/model/koktail_$$corner.svh model/params/ || exit 1; done

clean:
	rm -rf build

# Recorded sweeps for the datasheet, outside CI's corners. Rows whose limits belong to one corner are judged
# at every point, so signoff exits non-zero on a clean sweep too. The status and CPU time go into the record,
# and doc/plots.py fails on any point that is missing from it.
HOLD_TEMPERATURES := -40,0,27,55,85
RETENTION_LEVELS := 0.85,0.7,0.6,0.5,0.4,0.35,0.3,0.25,0.225,0.2,0.175,0.15,0.1
SWEEP_TIME := /usr/bin/time -f '\# CPU time %U s user, %S s system, %e s elapsed'
SWEEP_NETLIST = cells=(build/plots_work/$(1)/spec/*/*/cells.spice); \
	for cell in kt_array koktail_periphery; do \
		echo "\# netlist: $$(grep -l "$$cell, extracted by Magic" "$${cells[@]}" | wc -l) of $$(ls "$${cells[@]}" | wc -l) runs with the extracted $$cell"; \
	done >> runs/$(1).txt

hold-temperature: netlists layout
	@mkdir -p runs
	@echo "# Written by make hold-temperature: bench hold_current on the extracted array at tt (1.2 V) and ff_hot (1.32 V), temp $(HOLD_TEMPERATURES) C on the tree of $(TREE)" > runs/hold_temperature.txt
	-$(SWEEP_TIME) signoff sim $(CONFIG) hold_current --corner tt,ff_hot --at temp=$(HOLD_TEMPERATURES) \
		-j $(JOBS) --out build/plots_work/hold_temperature 2>&1 | tee -a runs/hold_temperature.txt
	$(call SWEEP_NETLIST,hold_temperature)

retention-sweep: netlists
	@mkdir -p runs
	@echo "# Written by make retention-sweep: bench retention_hold (1 ms hold) on the schematic slice at ff_hot and fs_hot, vret $(RETENTION_LEVELS) V, vread 1.08 V on the tree of $(TREE)" > runs/retention_sweep.txt
	-$(SWEEP_TIME) signoff sim $(CONFIG) retention_hold --corner ff_hot,fs_hot --samples 0 --at vret=$(RETENTION_LEVELS) --at vread=1.08 \
		-j $(JOBS) --out build/plots_work/retention_sweep 2>&1 | tee -a runs/retention_sweep.txt
	$(call SWEEP_NETLIST,retention_sweep)

# Both rails of the idle core with VDDA at the retention levels, on the extracted array and periphery, and the
# periphery's VDD current block by block (schematic blocks alone).
RETENTION_CURRENT_LEVELS := 0.85,0.7,0.5

retention-current: netlists layout
	@mkdir -p runs
	@echo "# Written by make retention-current: benches retention_current (idle core, extracted kt_array and koktail_periphery) and retention_blocks (periphery blocks alone, schematic) at tt (1.2 V, 27 C) and ff_hot (1.32 V, 85 C), vret $(RETENTION_CURRENT_LEVELS) V on the tree of $(TREE)" > runs/retention_current.txt
	-$(SWEEP_TIME) signoff sim $(CONFIG) retention_current --corner tt,ff_hot --at vret=$(RETENTION_CURRENT_LEVELS) \
		-j $(JOBS) --out build/plots_work/retention_current 2>&1 | tee -a runs/retention_current.txt
	$(call SWEEP_NETLIST,retention_current)
	-$(SWEEP_TIME) signoff sim $(CONFIG) retention_blocks --corner tt,ff_hot --at vret=$(RETENTION_CURRENT_LEVELS) \
		-j $(JOBS) --out build/plots_work/retention_blocks 2>&1 | tee -a runs/retention_current.txt

# The model's retention level at fs_hot plus 50 mV, held by the retention bench in 40 mismatch runs.
RETAIN_FS_HOT = $(shell sed -n 's/^\.V_RETAIN(\([0-9.]*\))$$/\1/p' model/params/koktail_fs_hot.svh)
RETAIN_OUT ?= build/plots_work/retention_level
RETAIN_HOLD = $(shell python3 -c 'print(f"{$(RETAIN_FS_HOT) + 0.05:.3f}")' 2>/dev/null)

retention-level: netlists
	@test -n "$(RETAIN_HOLD)" || { echo "retention-level: no V_RETAIN in model/params/koktail_fs_hot.svh" >&2; exit 1; }
	@mkdir -p runs
	@echo "# Written by make retention-level: bench retention_hold (1 ms hold) on the schematic slice at fs_hot, 40 mismatch runs, vret $(RETAIN_HOLD) V (V_RETAIN $(RETAIN_FS_HOT) V + 50 mV), vread 1.08 V on the tree of $(TREE)" > runs/retention_level.txt
	-$(SWEEP_TIME) signoff sim $(CONFIG) retention_hold --corner fs_hot --samples 40 --at vret=$(RETAIN_HOLD) --at vread=1.08 \
		-j $(JOBS) --out $(RETAIN_OUT) 2>&1 | tee -a runs/retention_level.txt

# matplotlib serves these figures alone, so CI does not install it.
plots:
	python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install --quiet matplotlib
	python3 doc/plots.py
