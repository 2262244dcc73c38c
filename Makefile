SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/adc.toml

CELLS := bootstrap_switch coarse_quantizer cdac_side reservoir strongarm
NETLISTS := $(CELLS:%=build/xschem/%.spice)
UNIT_TESTS := $(wildcard tests/tools/*_test.tcl)

include rtl/Makefile.cosim

.PHONY: all netlists unit budget typ corners mc mc-coarse reltol blocks crossed crossed-converter test clean core extract datasheet model logic flow port-delays characterise
CORNER ?= typ
BLOCKS := bootstrap_switch coarse_quantizer reservoir strongarm

# ngspice set-up of a hand-run folder: the kit's compiled models, one thread
OSDI := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
spiceinit = printf 'set num_threads=1\nosdi %s\nosdi %s\nosdi %s\nosdi %s\n' \
  $(OSDI)/psp103.osdi $(OSDI)/psp103_nqs.osdi $(OSDI)/r3_cmc.osdi $(OSDI)/mosvar.osdi > $(1)/.spiceinit

# a block bench copied into a run folder that holds its own header.spice, with the decks that it sources
block_paths = sed -e 's\#\.\./\.\./build/header\.spice\#header.spice\#' -e 's\#\.\./\.\./build/xschem/\#$(CURDIR)/build/xschem/\#' \
  -e 's\#^source \.\./\.\./benches/blocks/\#source \#'
block_deck = $(block_paths) benches/blocks/$(1).sp > $(2)/$(1).sp; \
  for cir in benches/blocks/*.cir; do $(block_paths) $$cir > $(2)/$${cir\#\#*/}; done
all: netlists cosim

netlists: $(NETLISTS) build/sim/cdac_side.spice

# the side's schematic with its estimated wire loads, which the converter benches simulate;
# its layout is checked against the plain netlist
build/sim/cdac_side.spice: build/xschem/cdac_side.spice spice/cdac_side_wires.spice
	@mkdir -p $(@D)
	awk -v wires=spice/cdac_side_wires.spice '/^\.ends/ { while ((getline line < wires) > 0) print line } { print }' $< > $@
	@test "$$(grep -c cparasitic $@)" -gt 30 || { echo "no wire loads in $@"; rm -f $@; exit 1; }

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
	@$(call spiceinit,build/blocks)
	@for block in $(BLOCKS); do \
	  (cd build/blocks && ngspice -b ../../benches/blocks/$$block.sp > $$block.$(CORNER).log 2>&1) || exit 1; \
	  echo "$$block at $(CORNER):"; grep -E '^[a-z_0-9]+ *= *[-0-9.e+]+' build/blocks/$$block.$(CORNER).log; \
	done

# crossings of the specification's ranges, each named process_vdd_temp_passives; run with make -j2 crossed
CROSSINGS := ss_1.08_-40_wcs ss_1.32_-40_wcs ff_1.08_85_bcs ss_1.08_85_wcs ss_1.08_-40_bcs ff_1.32_85_wcs
CROSSED_BLOCKS := $(BLOCKS) cdac_side switch_stress
CROSSED_RUNS := $(foreach crossing,$(CROSSINGS),$(CROSSED_BLOCKS:%=build/crossed/$(crossing)/%.log))

crossed: $(CROSSED_RUNS)
	@failed=0; for run in $(CROSSED_RUNS); do \
	  echo "$$run:"; \
	  if grep -q '^run failed' $$run; then failed=1; grep '^run failed' $$run; fi; \
	  grep -E '^[a-z_0-9]+ *= *[-0-9.e+]+' $$run; \
	done; exit $$failed

# a failed run leaves its log and a "run failed" line, so that every crossing is recorded
crossed_netlists = $(if $(filter cdac_side,$1),$(NETLISTS) build/sim/cdac_side.spice,build/xschem/$(if $(filter switch_stress,$1),bootstrap_switch,$1).spice)
.SECONDEXPANSION:
build/crossed/%.log: $$(call crossed_netlists,$$(*F))
	@mkdir -p $(@D)
	@tclsh tools/corner_header.tcl $(subst _, ,$(notdir $(*D))) > $(@D)/header.spice
	@$(call spiceinit,$(@D))
	@if [ $(*F) = switch_stress ]; then \
	  { echo 'switch_stress at a crossing'; echo '.include header.spice'; \
	    echo ".include $(CURDIR)/build/xschem/bootstrap_switch.spice"; echo '.option method=gear reltol=1e-4'; \
	    tail -n +2 benches/switch_stress.sp; } > $(@D)/run.sp; \
	elif [ $(*F) = cdac_side ]; then \
	  rm -f $(@D)/dac_weights.txt; \
	  { echo 'dac_dnl at a crossing, one run without mismatch'; echo '.include header.spice'; \
	    for cell in xschem/bootstrap_switch xschem/reservoir sim/cdac_side xschem/strongarm; do echo ".include $(CURDIR)/build/$$cell.spice"; done; \
	    echo '.option method=gear reltol=1e-4'; tail -n +2 benches/dac_dnl.sp; } > $(@D)/cdac_side.sp; \
	else \
	  $(call block_deck,$(*F),$(@D)); \
	fi
	@cd $(@D) && { ngspice -b $(if $(filter switch_stress,$(*F)),run,$(*F)).sp > $(*F).run 2>&1 || echo "run failed: ngspice exit $$?" >> $(*F).run; }
	@if [ $(*F) = cdac_side ]; then \
	  (cd $(@D) && SIGNOFF_DIR=. tclsh $(CURDIR)/tools/dnl.tcl >> cdac_side.run 2>&1) || echo "run failed: dnl.tcl" >> $(@D)/cdac_side.run; \
	elif [ $(*F) = switch_stress ]; then \
	  (cd $(@D) && SIGNOFF_DIR=. SIGNOFF_NETLIST=$(CURDIR)/build/xschem/bootstrap_switch.spice SIGNOFF_VDD=$(word 2,$(subst _, ,$(notdir $(*D)))) \
	    tclsh $(CURDIR)/tools/stress.tcl bootstrap_switch switch_stress.raw vss >> switch_stress.run 2>&1) || echo "run failed: stress.tcl" >> $(@D)/switch_stress.run; \
	  rm -f $(@D)/switch_stress.raw; \
	fi
	@mv $(@D)/$(*F).run $@
	@echo "$(*F) at $(*D) done"

# the whole converter at ss, 1.08 V, 85 C with wcs passives: about an hour of CPU, never part of crossed
crossed-converter: all
	@mkdir -p build/crossed
	signoff sim $(CONFIG) convert --corner slow --at temp=85 --out build/crossed/converter | tee build/crossed/converter.txt

# the model's parameters at one corner from its block runs, by hand as the model bench runs them
SIM_CELLS := $(filter-out build/xschem/cdac_side.spice,$(NETLISTS)) build/sim/cdac_side.spice

characterise: netlists
	@mkdir -p build/model/$(CORNER)
	tclsh tools/corner_header.tcl $(CORNER) > build/model/$(CORNER)/header.spice
	cat $(SIM_CELLS) > build/model/$(CORNER)/cells.spice
	tclsh model/characterise.tcl $(CORNER) build/model/$(CORNER) build/model/$(CORNER)/header.spice build/model/$(CORNER)/cells.spice \
	  > build/model/$(CORNER)/characterise.txt
	@cat build/model/$(CORNER)/params.txt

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

# the model bench by hand at typ (vcm is 0.6 V at every corner) on the parameters of make
# characterise, or on the file that MODEL_PARAMS names, then its spectrum plot
MODEL_RUN := build/model/typ/run
MODEL_PARAMS ?= build/model/typ/params.txt
model:
	@if [ "$(MODEL_PARAMS)" = build/model/typ/params.txt ]; then $(MAKE) characterise CORNER=typ; fi
	@rm -rf $(MODEL_RUN) && mkdir -p $(MODEL_RUN)
	SIGNOFF_DIR=$(CURDIR)/$(MODEL_RUN) SIGNOFF_CORNER=typ SIGNOFF_VCM=0.6 MODEL_PARAMS=$(MODEL_PARAMS) tclsh benches/model.tcl | tee build/model/typ/figures.txt
	gnuplot -e "data='$(MODEL_RUN)/spectrum.txt'; output='doc/spectrum.png'" tools/spectrum.gp

logic:
	signoff sim $(CONFIG) logic --corner typ

# mismatch at typ: the dac bench, the main comparator and the coarse quantizer on 20 seeds,
# the converter on two, each trimmed on its own seed; run with make -j4 mc
MC_COARSE := $(foreach seed,$(shell seq 1 20),build/mc/coarse/sample_$(seed)/run.log)

# the coarse thresholds with the comparator in the loop, one seed a run
build/mc/coarse/sample_%/run.log: $(NETLISTS) benches/blocks/coarse_thresholds.sp
	@mkdir -p $(@D)
	@tclsh tools/corner_header.tcl typ mismatch $* > $(@D)/header.spice
	@$(call spiceinit,$(@D))
	@$(call block_deck,coarse_thresholds,$(@D))
	@cd $(@D) && ngspice -b coarse_thresholds.sp > run.log.part 2>&1 && mv run.log.part run.log

# the 32r step leaves the fine search 32 LSB either side for the coarse-to-main error
mc-coarse: $(MC_COARSE)
	@{ tclsh tools/mc_summary.tcl build/mc/coarse coarse_dac_error_lsb_worst LSB; \
	   tclsh tools/mc_summary.tcl build/mc/coarse coarse_thresholds_failed thresholds 0; failed=$$?; \
	   tclsh tools/mc_summary.tcl build/mc/coarse coarse_threshold_error_lsb_worst LSB 32; error=$$?; \
	   [ $$failed = 0 ] && [ $$error = 0 ]; } 2>&1 | tee build/mc_coarse.txt

mc: all mc-coarse
	signoff sim $(CONFIG) dac_dnl --corner typ --samples 20 --out build/mc/dac_dnl | tee build/mc_dac_dnl.txt
	signoff sim $(CONFIG) comparator_offset --corner typ --samples 20 --out build/mc/comparator > build/mc_comparator.txt
	tclsh tools/mc_summary.tcl build/mc/comparator/spec/comparator_offset offset_mv mV | tee -a build/mc_comparator.txt
	signoff sim $(CONFIG) convert --corner typ --samples 2 --out build/mc/convert | tee build/mc_convert.txt
	tclsh tools/mc_summary.tcl build/mc/convert/spec/convert vres_spread_mv mV | tee -a build/mc_convert.txt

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

# the datasheet from the last signoff run of both configurations, with the reservoir plot of its
# typical convert passes and the model's linearity at typ
LINEARITY := build/signoff/adc/spec/model/typ/linearity.txt
datasheet:
	@test -s $(LINEARITY) || { echo "no $(LINEARITY): run signoff first"; exit 1; }
	klayout -zz -rd folder=build/signoff/adc/spec/convert/typ -rd output=doc/reservoir.png -r tools/reservoir_plot.py
	@test -s doc/reservoir.png
	gnuplot -e "data='$(LINEARITY)'; output='doc/linearity.png'" tools/linearity.gp
	@test -s doc/linearity.png
	tclsh tools/datasheet.tcl doc/datasheet.md

# both configurations at once, so that the drawn side's checks hide under the converter's
test: all unit core
	@signoff run signoff/cdac_side.toml > build/cdac_side.signoff.txt 2>&1 & side=$$!; \
	  signoff run $(CONFIG); converter=$$?; \
	  wait $$side; drawn=$$?; \
	  cat build/cdac_side.signoff.txt; \
	  [ $$converter = 0 ] && [ $$drawn = 0 ]

# the controller through the stock flow (build/flow): slack, routing violations and logic power
flow:
	@mkdir -p build
	tclsh flow/run.tcl | tee build/flow.txt

# the same run, which then writes the routed port delays that the converter deck applies
port-delays:
	@mkdir -p build
	tclsh flow/run.tcl --port-delays flow/port_delays.txt | tee build/flow.txt

clean:
	rm -rf build
