SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/adc.toml

CELLS := bootstrap_switch coarse_quantizer cdac_side reservoir strongarm
NETLISTS := $(CELLS:%=build/xschem/%.spice)
UNIT_TESTS := $(wildcard tests/tools/*_test.tcl)

include rtl/Makefile.cosim

.PHONY: all netlists unit budget typ corners mc reltol blocks test clean core extract
CORNER ?= typ
BLOCKS := bootstrap_switch coarse_quantizer reservoir strongarm
all: netlists cosim

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem, and parallel runs need the in-memory undo
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem -N $*.spice $(CURDIR)/$< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $*"; exit 1; }

# block benches by hand at one corner; their figures end up in build/blocks
blocks: netlists
	@mkdir -p build/blocks
	tclsh tools/corner_header.tcl $(CORNER) > build/header.spice
	@osdi=$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi; \
	  printf 'set num_threads=1\nosdi %s\nosdi %s\nosdi %s\nosdi %s\n' $$osdi/psp103.osdi $$osdi/psp103_nqs.osdi $$osdi/r3_cmc.osdi $$osdi/mosvar.osdi > build/blocks/.spiceinit
	@for block in $(BLOCKS); do \
	  (cd build/blocks && ngspice -b ../../benches/blocks/$$block.sp > $$block.$(CORNER).log 2>&1) || exit 1; \
	  echo "$$block at $(CORNER):"; grep -E '^[a-z_0-9]+ *= *[-0-9.e+]+' build/blocks/$$block.$(CORNER).log; \
	done

unit:
	@for test in $(UNIT_TESTS); do tclsh $$test || exit 1; done

budget: netlists
	tclsh tools/budget.tcl

# one corner of the whole converter, then its table of levels
typ corners: all
	@for corner in $(if $(filter typ,$@),typ,slow fast); do \
	  signoff sim $(CONFIG) convert --corner $$corner | tee build/convert_$$corner.txt || exit 1; \
	  cat build/signoff/adc.sim.convert/spec/convert/$$corner/command.log | sed -n '/^level /,/^vres_spread_mv/p'; \
	done

# mismatch at typ: the dac bench and the main comparator on 20 seeds, the converter on two,
# each trimmed on its own seed
MC_RUNS := build/signoff/adc.sim
mc: all
	signoff sim $(CONFIG) dac_dnl --corner typ --samples 20 | tee build/mc_dac_dnl.txt
	signoff sim $(CONFIG) comparator_offset --corner typ --samples 20 > build/mc_comparator.txt
	tclsh tools/mc_summary.tcl $(MC_RUNS).comparator_offset/spec/comparator_offset offset_mv mV | tee -a build/mc_comparator.txt
	signoff sim $(CONFIG) convert --corner typ --samples 2 | tee build/mc_convert.txt
	tclsh tools/mc_summary.tcl $(MC_RUNS).convert/spec/convert vres_spread_mv mV | tee -a build/mc_convert.txt

# the final pass of a typical converter run again at half its reltol, with the same tables
reltol: all
	signoff sim $(CONFIG) convert --corner typ > build/convert_typ.txt
	tclsh tools/reltol_check.tcl build/signoff/adc.sim.convert/spec/convert/typ | tee build/reltol_half.txt

# the drawn side of the main dac; Magic's own rule count must be zero
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
core: build/layout/cdac_side.gds

build/layout/cdac_side.gds: layout/cdac_side.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cdac_side.tcl > build/layout/magic.log 2>&1
	@grep -qx 'drc count: 0' build/layout/magic.log || { grep -i 'drc count\|error' build/layout/magic.log; rm -f $@; exit 1; }

# its extraction, then the side's weights simulated from it
extract: core netlists
	signoff extract signoff/cdac_side.toml cdac_side
	signoff sim signoff/cdac_side.toml side_dnl --corner $(CORNER)

# both configurations at once, so that the drawn side's checks hide under the converter's
test: all unit core
	@signoff run signoff/cdac_side.toml > build/cdac_side.signoff.txt 2>&1 & side=$$!; \
	  signoff run $(CONFIG); converter=$$?; \
	  wait $$side; drawn=$$?; \
	  cat build/cdac_side.signoff.txt; \
	  [ $$converter = 0 ] && [ $$drawn = 0 ]

clean:
	rm -rf build
