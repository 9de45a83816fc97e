KIT ?= sky130
BUILD := build/$(KIT)
CONFIGS := prims_$(KIT) sdm_$(KIT)

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must point at the folder that holds the process kits)
endif

# Kit lookup: a kit without a table stops here, before Magic starts.
KIT_MAGICRC := $(shell tclsh lib/kitinfo.tcl $(KIT) magicrc 2>&1)
ifneq ($(.SHELLSTATUS),0)
$(error $(KIT_MAGICRC))
endif
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(KIT_MAGICRC)

SOURCES := $(wildcard lib/*.tcl cells/*.tcl kits/$(KIT)/*.tcl)

.PHONY: all prims ota quantizer clockgen bias benches schematics test unit check-layout signoff clean study-gain-fault \
	study-bias

all: prims ota quantizer clockgen bias benches schematics

# LAYOUTS AND NETLISTS
prims: $(BUILD)/prims.done

$(BUILD)/prims.done: $(SOURCES)
	@mkdir -p $(BUILD)
	@ARA_KIT=$(KIT) ARA_BUILD=$(BUILD) ARA_CELLS=prims $(MAGIC) cells/build.tcl > $(BUILD)/prims.log 2>&1 \
		|| { grep -E '^(error|built)' $(BUILD)/prims.log; exit 1; }
	@grep -E '^built' $(BUILD)/prims.log
	@touch $@

ota: $(BUILD)/ota.done
quantizer: $(BUILD)/quantizer.done
clockgen: $(BUILD)/clockgen.done
bias: $(BUILD)/bias.done

# Each block from primitives is built by cells/NAME.tcl in a Magic run of its own.
$(BUILD)/ota.done $(BUILD)/quantizer.done $(BUILD)/clockgen.done $(BUILD)/bias.done: $(BUILD)/%.done: $(SOURCES)
	@mkdir -p $(BUILD)
	@ARA_KIT=$(KIT) ARA_BUILD=$(BUILD) ARA_CELLS=$* $(MAGIC) cells/build.tcl > $(BUILD)/$*.log 2>&1 \
		|| { grep -E '^(error|built)' $(BUILD)/$*.log; exit 1; }
	@grep -E '^built' $(BUILD)/$*.log
	@touch $@

# BENCHES
# xschem gets a HOME of its own under build/: where HOME has no .xschem,
# some runs exit 1 without a netlist.
XSCHEM_HOME := build/xschem-home
XSCHEM := HOME=$(abspath $(XSCHEM_HOME)) xschem -n -s -q -x -r --rcfile xschem/xschemrc \
	--tcl 'set undo_type memory'

benches: $(BUILD)/benches/capratio.spice $(BUILD)/benches/ota_tb.spice $(BUILD)/benches/ota_step_tb.spice \
	$(BUILD)/benches/quant_tb.spice $(BUILD)/benches/clock_tb.spice $(BUILD)/benches/bias_tb.spice

# A testbench with kit devices or sizing-table values is sized as the cell
# schematics are, so it takes the same kit and fails on a "?" line too.
$(BUILD)/benches/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc xschem/tables.tcl \
		$(wildcard xschem/*.sch) lib/kit.tcl lib/params.tcl $(wildcard kits/$(KIT)/*.tcl)
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	@rm -f $@
	@ARA_KIT=$(KIT) $(XSCHEM) -o $(@D) -N $(@F) $< > $(@D)/$*.log 2>&1 || { cat $(@D)/$*.log; exit 1; }
	@test -s $@ || { cat $(@D)/$*.log; echo "error: xschem wrote no netlist for $<"; exit 1; }
	@! grep -nE '(^| )\?$$' $@ || { rm -f $@; \
		echo "error: $<: xschem could not evaluate the lines above"; exit 1; }
	@echo "netlisted $@"

# SCHEMATICS
# A cell is netlisted as a subcircuit with the ports of its symbol, and its
# devices take their sizes from the tables of the kit in ARA_KIT. Without
# -r, xschem sends its output to /dev/null when that is not a terminal, and
# the message of a device that cannot be sized would be lost. xschem writes
# a "?" for a format whose Tcl fails, and exits 0.
XSCHEM_CELL := HOME=$(abspath $(XSCHEM_HOME)) xschem -n -s -q -x -r --rcfile xschem/xschemrc \
	--tcl 'set undo_type memory; set top_is_subckt 1'

schematics: $(BUILD)/spice/ota.spice $(BUILD)/spice/quantizer.spice $(BUILD)/spice/quantizer_split.spice \
	$(BUILD)/spice/split/quantizer.spice $(BUILD)/spice/clockgen.spice \
	$(BUILD)/spice/bias.spice

$(BUILD)/spice/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc xschem/tables.tcl \
		lib/kit.tcl lib/params.tcl $(wildcard kits/$(KIT)/*.tcl)
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	@rm -f $@
	@ARA_KIT=$(KIT) $(XSCHEM_CELL) -o $(@D) -N $(@F) $< > $(@D)/$*.log 2>&1 \
		|| { cat $(@D)/$*.log; exit 1; }
	@test -s $@ || { cat $(@D)/$*.log; echo "error: xschem wrote no netlist for $<"; exit 1; }
	@! grep -nE '(^| )\?$$' $@ || { rm -f $@; \
		echo "error: $<: xschem could not evaluate the device lines above"; exit 1; }
	@echo "netlisted $@"

# Approach A of the offset study under the cell's name, so that signoff can
# simulate it in place of the quantizer:
#   signoff sim signoff/sdm_$(KIT).toml quant --schematic \
#       -D quantizer_netlist=$(BUILD)/spice/split/quantizer.spice
$(BUILD)/spice/split/quantizer.spice: $(BUILD)/spice/quantizer_split.spice
	@mkdir -p $(@D)
	@sed 's/^\.subckt quantizer_split /.subckt quantizer /' $< > $@
	@grep -q '^\.subckt quantizer ' $@ || { rm -f $@; echo "error: $< has no .subckt quantizer_split"; exit 1; }
	@echo "renamed $@"

# TESTS AND SIGN-OFF
test: unit check-layout signoff

# Magic exits 0 when a script stops at top level, so each check passes only
# when its log ends in the pass verdict and Magic exits 0. Magic reads no
# prompt from /dev/null, so a stopped script cannot wait for input.
# $(call verdict,LOG,PASS LINE,FAIL LINE) judges a log after the shell has
# set status to Magic's exit status.
verdict = last=$$(tail -n 1 $(1)); \
	[ "$$last" != "$(3)" ] || exit 1; \
	[ "$$last" = "$(2)" ] || { tail -n 3 $(1); echo "error: $(1) does not end in a verdict"; exit 1; }; \
	[ $$status -eq 0 ] || { echo "error: $(2), but Magic exited with status $$status"; exit 1; }

# The layouts are listed by the shell, after prims has made them.
check-layout: prims ota quantizer clockgen bias
	@mkdir -p $(BUILD)/check
	@ARA_KIT=$(KIT) ARA_RUN=$(BUILD)/check ARA_LAYOUTS="$$(echo $(BUILD)/gds/*.gds)" \
		$(MAGIC) verify/check_layout.tcl < /dev/null > $(BUILD)/check.log 2>&1; status=$$?; \
		grep -E '^(FAIL|error|checked|exempt|LAYOUT CHECK)' $(BUILD)/check.log; \
		$(call verdict,$(BUILD)/check.log,LAYOUT CHECK PASS,LAYOUT CHECK FAIL)

unit: prims benches schematics
	@mkdir -p build
	@$(MAGIC) tests/all.tcl < /dev/null > build/unit.log 2>&1; status=$$?; \
		grep -E '^(====|----|FAILED|listed|error|TESTS|all.tcl)' build/unit.log; \
		$(call verdict,build/unit.log,TESTS PASSED,TESTS FAILED)

# Each configuration is timed, so that CI can print wall time and core-minutes.
signoff: all
	@mkdir -p build/timing
	@status=0; for config in $(CONFIGS); do \
		/usr/bin/time -f '%e %U %S' -o build/timing/$$config.txt \
			signoff run signoff/$$config.toml || status=1; \
	done; exit $$status

# STUDIES
# Each attempt of the gain-fault study is a patch to the sizing table, built
# and simulated on the extracted OTA in a copy of the committed tree, with
# and without the short_input_pair fault. Not part of CI.
STUDY := build/study/gain_fault
study-gain-fault:
	@rm -rf $(STUDY) && mkdir -p $(STUDY)
	@status=0; for attempt in design stiff_source cascode_035 cascode_025; do \
		for fault in none short_input_pair; do \
			copy=$(STUDY)/$$attempt-$$fault; mkdir -p $$copy; \
			git archive HEAD | tar -x -C $$copy || exit 1; \
			if [ $$attempt != design ]; then \
				patch -s -d $$copy -p1 < studies/gain_fault/$$attempt.patch || exit 1; fi; \
			if [ $$fault != none ]; then \
				patch -s -d $$copy -p1 < tests/faults/$$fault.patch || exit 1; fi; \
			$(MAKE) -s -C $$copy ota benches schematics > $$copy.log 2>&1 || { tail $$copy.log; exit 1; }; \
			(cd $$copy && signoff sim signoff/sdm_sky130.toml ota) >> $$copy.log 2>&1; \
			for corner in tt slow_hot fast_cold; do \
				tclsh benches/ota_gmro.tcl $$copy/build/signoff/sdm_sky130.sim.ota/spec/ota/$$corner \
					>> $$copy.log 2>&1 || { echo "error: ota_gmro failed at $$corner" >> $$copy.log; status=1; }; \
			done; \
			echo "== $$attempt, fault $$fault"; grep -E '^(ota |gain = |error)' $$copy.log; \
		done; \
	done; exit $$status

# The benches on the bias cell: copies of the built decks with the bias cell
# in place of their stand-in bias, simulated by signoff on the extracted
# cells at every corner, quant without its Monte Carlo. Not part of CI.
#   make study-bias BIAS_BENCHES="ota ota_step"
BIAS_STUDY := build/study/bias
BIAS_BENCHES ?= ota ota_step quant
study-bias: all
	@rm -rf $(BIAS_STUDY) && mkdir -p $(BIAS_STUDY)
	@status=0; for bench in $(BIAS_BENCHES); do \
		tclsh studies/bias/decks.tcl $${bench}_tb $(BUILD)/benches/$${bench}_tb.spice \
			$(BIAS_STUDY)/$${bench}_tb.spice || exit 1; \
		signoff sim signoff/sdm_$(KIT).toml $$bench -j 2 --samples 0 \
			-D $${bench}_deck=$(BIAS_STUDY)/$${bench}_tb.spice --out $(BIAS_STUDY)/$$bench \
			> $(BIAS_STUDY)/$$bench.log 2>&1 || status=1; \
		grep -E "^($$bench |row |Not a sign-off|error)" $(BIAS_STUDY)/$$bench.log; \
	done; exit $$status

clean:
	rm -rf build
