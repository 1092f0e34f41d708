# koktail build and checks

PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/koktail.toml
LEAVES := kt_bitcell kt_predec kt_wldrv kt_boost kt_phase kt_precharge kt_sense kt_wdrv
NETLISTS := $(LEAVES:%=build/netlists/%.spice)

.PHONY: all netlists pattern signoff test clean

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

clean:
	rm -rf build
