# fusil-lane build and test

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := rx_term rx_bias rx_preamp rx_stage2 rx_outbuf rx_rail
NETLISTS := $(CELLS:%=build/cells/%.spice)
LAYOUT_CELLS := rx_stage2 rx_preamp
LINK_RUN := tt_rate_mbps_600.0_ripple_delay_ns_0.0_vcm_0.85_vid_mv_200.0

.PHONY: all netlists svg schematic-images layout merged layout-images test unit model-test signoff link crossings design-runs eyes datasheet-plots clean

all: netlists

# netlist every leaf cell with the kit's xschemrc
netlists: $(NETLISTS)

build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/cells $<
	@test -s $@

# render every leaf cell on a light background
svg: $(CELLS:%=build/svg/%.svg)

build/svg/%.svg: cells/%.sch
	@mkdir -p build/svg $(HOME)/.xschem
	xschem -x -q --rcfile $(XSCHEMRC) \
	  --tcl 'set dark_colorscheme 0; set undo_type memory' --svg --plotfile $@ $<
	@test -s $@

# datasheet pictures doc/images/CELL_schematic.png, made by this target
IMAGE_CELLS := rx_preamp rx_stage2

# The font is named because ImageMagick's own SVG renderer drops text set in
# the generic Sans-Serif family.
schematic-images: $(IMAGE_CELLS:%=build/svg/%.svg)
	@mkdir -p doc/images
	@for cell in $(IMAGE_CELLS); do \
	  echo "schematic-images: doc/images/$${cell}_schematic.png"; \
	  convert -font DejaVu-Sans -density 192 build/svg/$$cell.svg \
	    -strip -colors 32 PNG8:doc/images/$${cell}_schematic.png || exit 1; \
	done

# draw the core cells with the kit's Magic generators
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl </dev/null
	@for cell in $(LAYOUT_CELLS); do test -s build/layout/$$cell.gds || exit 1; done

# extract the drawn cells flat and merge their parallel fingers
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

merged: layout netlists
	@for cell in $(LAYOUT_CELLS); do \
	  rm -f build/merged/$$cell.spice build/merged/$${cell}_flat.spice; \
	  CELL=$$cell $(MAGIC) layout/extract.tcl </dev/null > build/layout/$$cell.extract.log 2>&1 \
	    || { echo "merged: Magic failed on $$cell, see build/layout/$$cell.extract.log"; exit 1; }; \
	  test -s build/merged/$${cell}_flat.spice \
	    || { echo "merged: Magic wrote no netlist of $$cell, see build/layout/$$cell.extract.log"; exit 1; }; \
	  python3 tools/merge_fingers.py $$cell build/merged/$${cell}_flat.spice build/cells/$$cell.spice \
	    build/merged/$$cell.spice || exit 1; \
	done

# pictures of the drawn cells for doc/
layout-images: layout
	PDK_ROOT=$(PDK_ROOT) $${PYTHON_EXE:-python3} tools/plot_layout.py $(LAYOUT_CELLS)

unit:
	python3 -m pytest -q tests

# model testbench on its table of known answers
model-test:
	@mkdir -p build/model
	iverilog -g2012 -o build/model/tb_lvds_rx_model.vvp model/lvds_rx_model.sv model/tb_lvds_rx_model.sv
	vvp -n build/model/tb_lvds_rx_model.vvp +table=tests/cases/model_table.txt

signoff: netlists layout merged
	signoff run signoff/lvds_rx_core.toml
	signoff run signoff/lvds_rx.toml

test: netlists layout merged unit model-test signoff

# main job: link bench at typical with its plot
# signoff sim exits with 1 when a row misses, which must not stop the plot;
# the plot script itself fails on a run that wrote no waveforms
link: netlists layout merged
	signoff sim signoff/lvds_rx.toml link --corner tt --samples 0 --at vcm=0.85 --at rate_mbps=600 --at vid_mv=200 --at ripple_delay_ns=0 --out build/link \
	  || echo "link: signoff sim exited with $$?, see its row lines above"
	python3 tools/plot_link.py build/link/spec/link/$(LINK_RUN) doc/link_tt.png --title "link, tt, vcm 0.85 V, extracted core"

# corner crossings outside CI on the schematic, each block's shortest bench once
CROSSINGS := crossings/lvds_rx_crossings.toml
CROSS_CORNERS := ss_cold_hv ff_hot_lv sf_lv sf_hv fs_lv fs_hv ff_cold_res_high ss_hot_res_low
CROSS_POINTS := --at vcm=0.25,0.85,1.45

crossings: $(CROSS_CORNERS:%=build/crossings/%/done) build/crossings/ss_cold_trough/done
	python3 crossings/table.py build/crossings > build/crossings/table.md
	@echo "crossings: table in build/crossings/table.md"

build/crossings/%/done: netlists
	@mkdir -p $(@D)
	signoff sim $(CROSSINGS) link --corner $* --samples 0 --schematic $(CROSS_POINTS) --at rate_mbps=600 --at vid_mv=200 --at ripple_delay_ns=0 --out $(@D)/link > $(@D)/link.txt 2>&1 \
	  || echo "crossings: link exited with $$?" >> $(@D)/link.txt
	signoff sim $(CROSSINGS) startup --corner $* --samples 0 --schematic $(CROSS_POINTS) --out $(@D)/startup > $(@D)/startup.txt 2>&1 \
	  || echo "crossings: startup exited with $$?" >> $(@D)/startup.txt
	signoff sim $(CROSSINGS) stability --corner $* --samples 0 --schematic $(CROSS_POINTS) --out $(@D)/stability > $(@D)/stability.txt 2>&1 \
	  || echo "crossings: stability exited with $$?" >> $(@D)/stability.txt
	signoff sim $(CROSSINGS) preamp_gain --corner $* --samples 0 --schematic --out $(@D)/preamp_gain > $(@D)/preamp_gain.txt 2>&1 \
	  || echo "crossings: preamp_gain exited with $$?" >> $(@D)/preamp_gain.txt
	signoff sim $(CROSSINGS) stage2_delay --corner $* --samples 0 --schematic $(CROSS_POINTS) --out $(@D)/stage2_delay > $(@D)/stage2_delay.txt 2>&1 \
	  || echo "crossings: stage2_delay exited with $$?" >> $(@D)/stage2_delay.txt
	touch $@

# cmsweep at the ripple trough of ss_cold
build/crossings/ss_cold_trough/done: netlists
	@mkdir -p $(@D)
	signoff sim $(CROSSINGS) cmsweep --corner ss_cold_trough --samples 0 --schematic --out $(@D)/cmsweep > $(@D)/cmsweep.txt 2>&1 \
	  || echo "crossings: cmsweep exited with $$?" >> $(@D)/cmsweep.txt
	touch $@

# design decks outside CI, each at the corners of its recorded runs
DESIGN_CORNERS := ss_cold tt ss_hot ff_cold
PREAMP_SWEEP_LOGS := $(DESIGN_CORNERS:%=build/design/preamp_sweep_%.log)
DESIGN_LOGS := $(PREAMP_SWEEP_LOGS) \
  $(DESIGN_CORNERS:%=build/design/loop_steps_%.log) \
  $(DESIGN_CORNERS:%=build/design/fold_margin_%.log) \
  build/design/stage2_supply.log build/design/rail_ripple.log build/design/bias_wake.log \
  build/design/bias_reference.log

# ngspice often exits with 0 after an error in a control block, so every log
# is searched for error text and must end with the deck's own done line.
DESIGN_LOG_ERRORS := error|warning|abort|too small|singular|not found|no such|can.t|cannot|could not

# run one deck, $(1) the deck and $(2) its options, and keep the log only if it is clean
define design_run
@mkdir -p $(@D)
@rm -f $@
@echo "design-runs: $(1) $(2)"
@PDK_ROOT=$(PDK_ROOT) ngspice -b $(2) benches/design/$(1).sp > $@.part 2>&1 \
  || { echo "design-runs: ngspice exited with $$? on $(1) $(2), see $@.part"; exit 1; }
@if grep -Ei '$(DESIGN_LOG_ERRORS)' $@.part; then \
  echo "design-runs: errors in $(1) $(2), see $@.part"; exit 1; fi
@grep -qx '$(1): done' $@.part \
  || { echo "design-runs: $(1) $(2) stopped early, see $@.part"; exit 1; }
@mv $@.part $@
endef

design-runs: $(DESIGN_LOGS)
	python3 benches/design/preamp_sweep.py $(PREAMP_SWEEP_LOGS) > build/design/preamp_sweep.txt
	@echo "design-runs: logs and preamp_sweep.txt in build/design"

build/design/preamp_sweep_%.log: netlists
	$(call design_run,preamp_sweep,-D corner=$*)

build/design/loop_steps_%.log: netlists
	$(call design_run,loop_steps,-D corner=$*)

build/design/fold_margin_%.log: netlists
	$(call design_run,fold_margin,-D corner=$*)

build/design/stage2_supply.log build/design/rail_ripple.log build/design/bias_wake.log \
  build/design/bias_reference.log: build/design/%.log: netlists
	$(call design_run,$*,)

# model tables of each corner, from the model bench on the extracted core
build/model/%/model_table.txt build/model/%/line_step.txt: | netlists layout
	@mkdir -p build/model-sim build/model/$*
	signoff sim signoff/lvds_rx.toml model --corner $* --samples 0 --out build/model-sim/$* \
	  > build/model-sim/$*.log 2>&1 || { echo "eyes: the model bench failed at $*, see build/model-sim/$*.log"; exit 1; }
	cp build/model-sim/$*/spec/model/$*/model_table.txt build/model-sim/$*/spec/model/$*/line_step.txt build/model/$*/

# datasheet plots from a finished sign-off run
SIGNOFF_RUN ?= build/signoff/lvds_rx/spec
EYE_CORNER ?= ss_hot_ripple_delay_ns_2.5_vcm_1.45
datasheet-plots:
	@mkdir -p build doc/images
	python3 tools/plot_datasheet.py delay $(SIGNOFF_RUN) doc/images/delay_cm.png
	python3 tools/plot_datasheet.py offset $(SIGNOFF_RUN) doc/images/offset_histogram.png
	python3 tools/plot_datasheet.py eye $(SIGNOFF_RUN)/link/$(EYE_CORNER) doc/images/link_eye.png \
	  --title "link at $(EYE_CORNER), extracted core"
	python3 tools/datasheet_tables.py $(SIGNOFF_RUN)/values.csv > build/datasheet_tables.md
	python3 tools/datasheet_tables.py --by-corner $(SIGNOFF_RUN)/values.csv >> build/datasheet_tables.md

# long PRBS eyes of the model outside CI, on the tables of the model bench
EYE_TABLES ?= build/model
EYE_CORNERS := tt ss_cold ss_hot ff_cold
EYE_PATTERNS := 7 15
EYE_BITS ?= 100000
EYE_VCM ?= 0.85
EYE_RUNS := $(foreach corner,$(EYE_CORNERS),$(EYE_PATTERNS:%=build/eyes/$(corner)_prbs%.txt))

eyes: $(EYE_RUNS)
	python3 tools/eye.py report $(EYE_RUNS) --markdown doc/eyes.md --image doc/images/model_eye.png \
	  --command "make eyes EYE_TABLES=$(EYE_TABLES) EYE_BITS=$(EYE_BITS) EYE_VCM=$(EYE_VCM)"

build/model/tb_eye.vvp: model/lvds_rx_model.sv model/tb_eye.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

define EYE_RUN
build/eyes/$(1)_prbs$(2).txt: build/model/tb_eye.vvp $(EYE_TABLES)/$(1)/model_table.txt $(EYE_TABLES)/$(1)/line_step.txt
	@mkdir -p build/eyes
	vvp -n build/model/tb_eye.vvp +table=$(EYE_TABLES)/$(1)/model_table.txt +line=$(EYE_TABLES)/$(1)/line_step.txt \
	  +prbs=$(2) +bits=$(EYE_BITS) +vcm=$(EYE_VCM) +out=$$@.part
	mv $$@.part $$@
endef
$(foreach corner,$(EYE_CORNERS),$(foreach prbs,$(EYE_PATTERNS),$(eval $(call EYE_RUN,$(corner),$(prbs)))))

clean:
	rm -rf build
