SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
# Magic's rc file for the kit reads PDK_ROOT from the environment.
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/sucdelta.toml
CORNER ?= tt
JOBS ?= $(shell nproc)

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
SIM := signoff sim $(CONFIG)

.PHONY: all netlists test convert trim trim-drift switches noise overload crossings mismatch signoff plots clean
all: netlists

# NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@test -s $@

# LAYOUT
# Magic exits 0 when its script stops on an error, so each output is removed first and
# must be there again afterwards.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
.PHONY: layout layout-plot summing
DRAWN := integ1 integ2 cmp bias
layout: $(DRAWN:%=build/layout/%.gds)

# Each script reads its device sizes and unit counts from these netlists.
build/layout/integ1.gds: layout/integ1.tcl layout/lib.tcl spice/integ1.spice build/xschem/ota_fc.spice build/xschem/cmfb_sc.spice \
		build/xschem/sw_tg.spice build/xschem/sw_n.spice
build/layout/integ2.gds: layout/integ2.tcl layout/lib.tcl spice/integ2.spice build/xschem/ota_fc_q.spice build/xschem/cmfb_sc.spice \
		build/xschem/sw_tg.spice build/xschem/sw_n.spice
build/layout/cmp.gds: layout/cmp.tcl layout/lib.tcl build/xschem/cmp.spice
build/layout/bias.gds: layout/bias.tcl layout/lib.tcl build/xschem/bias.spice

build/layout/%.gds: layout/%.tcl
	@rm -f $@
	$(MAGIC) $< < /dev/null
	@test -s $@

# MERGED EXTRACTIONS
# sucdelta's benches simulate integ1, integ2 and bias from Magic's extraction with their parallel fingers
# merged into m= copies: the same devices, nets and wiring, with a third of the instances. Each leaf's own
# configuration signs off on Magic's netlist, and cmp, whose mismatch sucdelta samples, keeps it too, because
# m= copies share one mismatch draw. signoff extract refuses a layout that does not match its schematic.
.PHONY: extracted
MERGED := integ1 integ2 bias
extracted: $(MERGED:%=build/extracted/%.merged.spice)

build/extracted/%.spice: build/layout/%.gds signoff/%.toml
	@rm -f $@
	signoff extract signoff/$*.toml $*
	@test -s $@

.PRECIOUS: build/extracted/%.spice
build/extracted/%.merged.spice: build/extracted/%.spice scripts/merge_fingers.tcl
	tclsh scripts/merge_fingers.tcl $< $@

# Wiring on each summing node of the extracted core, against 2.7% of Cs1 + Ci1 (121 fF).
summing: build/extracted/integ1.spice
	tclsh scripts/summing_cap.tcl build/extracted/integ1.spice 121

layout-plot: layout
	@for cell in $(DRAWN); do \
		rm -f doc/plots/$${cell}_layout.png; \
		$(MAGIC) layout/plot.tcl $$cell < /dev/null || exit 1; \
		test -s doc/plots/$${cell}_layout.png || exit 1; \
	done

# TESTS
test:
	tclsh tests/all.tcl

# DESIGN RUNS
convert: netlists layout extracted ctrl
	$(SIM) convert --corner $(CORNER) -j 1

trim: netlists layout extracted ctrl
	$(SIM) trim --corner $(CORNER) -j 1

# A part is trimmed once, at tt: the tail error at every corner with the code that tt picks
CORNERS := tt,ss_cold,ss_hot,ff_hot
trim-drift: netlists layout extracted ctrl
	$(SIM) trim --corner $(CORNERS) -j 4 --out build/signoff/trim_drift
	tclsh scripts/trim_drift.tcl build/signoff/trim_drift $(CORNERS) 60

switches: netlists
	$(SIM) switches --corner ss_cold,ff_hot -j 2

noise: netlists layout extracted
	$(SIM) ota1_noise --corner tt,ss_cold,ss_hot,ff_hot -j 4

overload: netlists layout extracted ctrl
	$(SIM) overload overload_dc overload_model --corner tt,ss_cold -j 2

# CONTROL LOGIC
# The stock flow on rtl/ctrl.sv, and the routed gates as a SPICE subcircuit, which every whole-modulator
# run holds as transistors.
.PHONY: ctrl
ctrl: build/ctrl/ctrl.spice

build/ctrl/ctrl.spice: rtl/ctrl.sv flow/ctrl/config.mk flow/ctrl/constraint.sdc scripts/ctrl_flow.tcl scripts/ctrl_netlist.tcl
	tclsh scripts/ctrl_flow.tcl build/ctrl
	tclsh scripts/ctrl_netlist.tcl build/ctrl/results/6_final.v $@

# SIGN-OFF
signoff: netlists layout extracted ctrl
	signoff run $(CONFIG) -j $(JOBS)

clean:
	rm -rf build

# CROSSINGS OUTSIDE THE LOCKED CORNERS
CROSSINGS := ff_hot_low,ss_hot_passives_low,ff_cold_passives_high
crossings: netlists layout
	signoff sim signoff/crossings/crossings.toml switches clkgen bias_loop ota1_loop ota2_loop trim --corner $(CROSSINGS) -j $(JOBS)
	signoff sim signoff/crossings/crossings.toml cmp --corner $(CROSSINGS) --samples 0 -j $(JOBS)

# MISMATCH OF THE TRIM AND THE SWING GAIN
# The second run goes ahead when the first misses a row, so that the record always holds both.
MISMATCH := signoff/mismatch/mismatch.toml
mismatch: netlists layout
	status=0; \
	signoff sim $(MISMATCH) trim --corner tt,ss_cold,ss_hot,ff_hot --samples 10 -j 2 --out build/signoff/mismatch/trim || status=1; \
	signoff sim $(MISMATCH) ota1_gain --corner ss_hot,ff_hot --samples 10 -j 2 --out build/signoff/mismatch/ota1_gain || status=1; \
	exit $$status

# SNDR AGAINST INPUT LEVEL
# ss_hot is the worst corner for noise, and ff_hot has the smallest capacitors.
.PHONY: sweep
SWEEP := build/signoff/sweep
sweep: netlists layout extracted
	$(SIM) sndr_sweep --corner ss_hot,ff_hot -j 2 --out $(SWEEP)

# DATASHEET PLOTS
# Drawn from the logs of the last `make signoff` (build/signoff/sucdelta) and `make sweep`, so run those first.
# The spectrum, settling and level plots are written with a palette, because the spectrum's 32k bins make
# a full-colour PNG of about 70 kB.
RUN := build/signoff/sucdelta
plots:
	@mkdir -p build/plots
	tclsh scripts/plot.tcl gain $(RUN) build/plots/ota1_gain.mvg
	tclsh scripts/plot.tcl trim $(RUN) build/plots/trim.mvg
	magick -font DejaVu-Sans mvg:build/plots/ota1_gain.mvg doc/plots/ota1_gain.png
	magick -font DejaVu-Sans mvg:build/plots/trim.mvg doc/plots/trim.png
	tclsh scripts/plot.tcl spectrum $(RUN) build/plots/spectrum.mvg
	tclsh scripts/plot.tcl settle $(RUN) build/plots/settle.mvg
	tclsh scripts/plot.tcl level $(SWEEP) build/plots/sndr_level.mvg
	magick -font DejaVu-Sans mvg:build/plots/spectrum.mvg -colors 64 PNG8:doc/plots/spectrum.png
	magick -font DejaVu-Sans mvg:build/plots/settle.mvg -colors 64 PNG8:doc/plots/settle.png
	magick -font DejaVu-Sans mvg:build/plots/sndr_level.mvg -colors 64 PNG8:doc/plots/sndr_level.png
