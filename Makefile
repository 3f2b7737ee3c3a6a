# ORISCA: benches, sign-off and tests
CONFIG := signoff/orisca.toml
CONFIGS := signoff/orisca.toml signoff/integrator1.toml
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk

.PHONY: check test signoff demo lock sim clean results layout sequencing extract

check: test extract signoff

test:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

# both configurations run whole, even when the first fails
signoff:
	@echo "Open items (signoff/pending):"; test -f signoff/pending && { grep -vE '^\s*(#|$$)' signoff/pending || echo "none"; }
	status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	exit $$status

# one bench at one corner while designing: make sim BENCH=int1_settle CORNER=ss_hot
# SAMPLES sets the mismatch samples of a sampled row (0 leaves them out), and
# CORES how many runs go at once, so that 30 samples do not start together.
BENCH ?= modulator
CORNER ?= tt
SAMPLES ?=
CORES ?= 2
sim: extract
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) -j $(CORES) $(if $(SAMPLES),--samples $(SAMPLES))

# the whole modulator on transistors at tt, from a clean clone
DEMO_RUN := build/demo
demo:
	@echo "demo: the layout and its extraction, then the whole modulator on transistors at tt,"
	@echo "      power-up and 160 clock cycles at -0.5 V DC, then cancel.sv in Icarus;"
	@echo "      about 14 minutes on one core"
	$(MAKE) --no-print-directory extract
	signoff sim $(CONFIG) modulator --corner tt --out $(DEMO_RUN)
	@grep -h "decoded_mean_v\|error_pct\|startup_cycles" $(DEMO_RUN)/spec/modulator/tt/post.log

# first integrator's GDS, drawn by the Magic script into build/layout
layout:
	mkdir -p build/layout && rm -f build/layout/integrator1.gds
	cd build/layout && magic -dnull -noconsole -rcfile $$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ../../layout/integrator1.tcl </dev/null
	test -s build/layout/integrator1.gds

# Magic's extraction of the first integrator, and the same with its parallel
# fingers merged, which the modulator configuration simulates
extract: layout
	signoff extract signoff/integrator1.toml integrator1 --out build/extract
	$(PYTHON) scripts/merge_fingers.py build/extracted/integrator1.spice build/extracted/integrator1.merged.spice

# picture of the drawn first integrator for the README and datasheet
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python)
.PHONY: layout-png
layout-png: layout
	$(KLAYOUT_PYTHON) scripts/layout_png.py build/layout/integrator1.gds doc/integrator1_layout.png --width 900 \
	    --block "capacitor array=cap_cmim*" --block "OTA and CMFB=int1_core" \
	    --block "switches, P half=sg13_hv_*@left" --block "switches, N half=sg13_hv_*@right"

# the limits are the locked copy; only this target reads outside the project
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build

# the README's results and capacitance tables, from the last signoff run
SIGNOFF_BUILD ?= build/signoff
results:
	SIGNOFF_BUILD=$(SIGNOFF_BUILD) $(PYTHON) scripts/results_table.py
	$(PYTHON) scripts/net_capacitance.py $(SIGNOFF_BUILD)/integrator1/netlists/integrator1.spice \
	    vgp=30 vgn=30 outp=50 outn=50 ap=40 an=40 bp=20 bn=20 cm xota_fp xota_fn \
	    --pair vgp:vgn --pair outp:outn --pair outp:vgp --pair outn:vgn --pair outp:vgn --pair outn:vgp --readme README.md

# each block's shortest bench at the corner crossings, outside CI: make crossings -j3
# The long runs are listed first so that they start early. A run that fails leaves
# its log for the table to record, and the other runs go on.
CROSSING_CORNERS := ff_hot_low ss_hot_bcs ff_cold_wcs
CROSSING_BENCHES := startup int1_settle int1_gain int1_loop loop_gain ladder flash
CROSSING_LOGS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench).$(corner).log))
NOMINAL_BENCHES := ladder flash

.PHONY: crossings
crossings: $(CROSSING_LOGS)
	$(PYTHON) scripts/crossings_table.py --benches $(CROSSING_BENCHES) --corners $(CROSSING_CORNERS)

build/crossings/%.log: FORCE
	@mkdir -p build/crossings
	signoff sim benches/crossings.toml $(basename $*) --corner $(subst .,,$(suffix $*)) $(if $(filter $(basename $*),$(NOMINAL_BENCHES)),--samples 0) --out build/crossings/$* > $@.part 2>&1; echo "exit $$?" >> $@.part
	@mv $@.part $@; tail -n 3 $@

FORCE:

# SNDR against input level from the model, outside CI. Each corner's block
# parameters come from a nominal model_dr run; the first corner also gives the
# spectrum at -6 dBFS. The outputs in doc/ are committed with the run named in them.
SNDR_CORNERS ?= tt ss_hot
.PHONY: sndr-curve
sndr-curve:
	for corner in $(SNDR_CORNERS); do \
	  signoff sim $(CONFIG) model_dr --corner $$corner --samples 0 --out build/sndr/$$corner || exit 1; \
	done
	$(PYTHON) scripts/sndr_curve.py $(foreach corner,$(SNDR_CORNERS),--params $(corner)=build/sndr/$(corner)/spec/model_dr/$(corner)/params.txt) \
	    --workdir build/sndr/model --out doc

# cancellation logic through the stock OpenROAD flow, as CI's flow bench runs it
.PHONY: flow
flow:
	$(PYTHON) scripts/logic_flow.py

# power by block at tt, outside CI, into doc/power_table.rst (about 11 min on one core)
POWER_RUN := build/power/tt
.PHONY: power
power:
	@test -s build/layout/integrator1.gds || { echo "power: build/layout/integrator1.gds is missing, run make layout first"; exit 1; }
	rm -rf $(POWER_RUN)
	signoff sim benches/power.toml power_blocks --corner tt --out $(POWER_RUN)
	$(PYTHON) scripts/power_table.py $(POWER_RUN) --out doc/power_table.rst

# pins held at full value while AVDD ramps, outside CI; the peaks go into the datasheet
SEQUENCING_RUN := build/sequencing
sequencing: extract
	signoff sim benches/sequencing.toml sequencing --corner tt --out $(SEQUENCING_RUN)
