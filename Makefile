XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
CONFIG := signoff/samplehold.toml

LEAVES := ota_main boost_an boost_ap cmfb_sc bias sampler clkgen
OTA_PARTS := ota_main boost_an boost_ap cmfb_sc

.PHONY: all sim test tcltest review clean

all: $(LEAVES:%=build/spice/%.spice) build/spice/ota.spice

build/spice/%.spice: xschem/%.sch | build/spice
	$(XSCHEM) -o build/spice -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

# the drawn unit: its four blocks and the level above them
build/spice/ota.spice: $(OTA_PARTS:%=build/spice/%.spice) spice/ota.spice
	cat $^ > $@

build/spice:
	mkdir -p $@

sim: all
	signoff sim $(CONFIG) hold --corner tt
	signoff sim $(CONFIG) settle --corner tt

tcltest:
	tclsh tests/all.tcl

test: all tcltest
	signoff run $(CONFIG)

review: all
	signoff sim $(CONFIG) switches --corner tt
	signoff sim $(CONFIG) stacks --corner tt

clean:
	rm -rf build
