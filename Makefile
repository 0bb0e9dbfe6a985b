IVERILOG ?= iverilog
VVP      ?= vvp
OPENVAF  ?= openvaf
NGSPICE  ?= ngspice
PYTHON   ?= python3
SIGNOFF  ?= signoff
MAGIC    ?= magic
KLAYOUT  ?= klayout
MAGICRC  ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
JOBS     ?= $(shell nproc)

BUILD := build
CONFIGS := $(wildcard signoff/*.toml)
TIMED = bash -c 'start=$$(date +%s); "$$@"; status=$$?; echo "time: $$(( $$(date +%s) - start )) s for $$*"; exit $$status' --

.PHONY: all cosim converter slice slice-compare inputs crossings strobe-sweep calibration-range layout test test-units test-backend test-cosim signoff

all: cosim

# the back end for d_cosim and the step guard, both loaded by the converter decks
cosim: $(BUILD)/cosim/backend_cosim.vvp $(BUILD)/cosim/stepguard.osdi

$(BUILD)/cosim/backend_cosim.vvp: rtl/backend.sv sim/backend_cosim.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $^

$(BUILD)/cosim/stepguard.osdi: sim/stepguard.va
	mkdir -p $(@D)
	$(OPENVAF) $< -o $@

$(BUILD)/tests/backend_tb.vvp: rtl/backend.sv tests/backend_tb.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $^

# main job: the whole converter at typical, printing its figures
converter: cosim
	$(TIMED) $(SIGNOFF) sim signoff/mosaic_pipe.toml converter --corner tt

# timed 10-cycle slice of the converter deck, at CORNER. With RELTOL set it runs
# at that reltol in a folder of its own, and slice-compare sets its codes
# against those of the deck's own tolerance.
CORNER ?= tt
RELTOL ?=
SLICE = $(BUILD)/slice/$(CORNER)$(if $(RELTOL),_reltol_$(RELTOL))
SLICE_CODES = spec/converter_slice/$(CORNER)/codes.log

slice: cosim
	mkdir -p $(SLICE)
	sed -e 's#\.\./cells/#../../../cells/#' -e 's/^\.param tstop=.*/.param tstop={tfirst+10*tper}/' \
	  -e '/^wrdata/d' -e 's/from=2.0u to=5.5u/from=100n to=500n/' \
	  $(if $(RELTOL),-e 's/\( reltol=\)[^ ]*/\1$(RELTOL)/') benches/converter.sp > $(SLICE)/converter_slice.sp
	{ printf 'kind = "models"\nkit = "ihp-sg13g2"\n[models]\nno_liberty = "timing slice"\n\n'; \
	  sed -n '/^\[\[corner\]\]/,/^$$/p' signoff/mosaic_pipe.limits.toml; \
	  awk '/^\[\[cell\]\]/{keep=1} /^\[\[(bench|fault)\]\]/{keep=0} keep' signoff/mosaic_pipe.toml; \
	  printf '[[bench]]\nname = "converter_slice"\ndeck = "$(SLICE)/converter_slice.sp"\nminutes = 60\n'; } > $(SLICE)/slice.toml
	$(TIMED) $(SIGNOFF) sim $(SLICE)/slice.toml converter_slice --corner $(CORNER) -j $(JOBS) --out $(SLICE)/run

# codes of the slice at RELTOL against the slice at the deck's own tolerance, both at CORNER
slice-compare:
	$(PYTHON) scripts/slice_compare.py $(BUILD)/slice/$(CORNER)/run/$(SLICE_CODES) $(BUILD)/slice/$(CORNER)_reltol_$(RELTOL)/run/$(SLICE_CODES)

# the converter at tt with other inputs and clock duty cycles, outside CI.
# Each run is NAME:peak per side in V:bin of 64:clock high time over the period.
INPUT_RUNS ?= nyquist_fullscale:0.1977:31:0.5 small_slow:0.02:3:0.5 duty45:0.17825:29:0.45 duty55:0.17825:29:0.55
inputs: cosim
	mkdir -p $(BUILD)/inputs
	{ printf 'kind = "models"\nkit = "ihp-sg13g2"\n[models]\nno_liberty = "input and clock runs"\n\n'; \
	  sed -n '/^\[\[corner\]\]/,/^$$/p' signoff/mosaic_pipe.limits.toml; \
	  awk '/^\[\[cell\]\]/{keep=1} /^\[\[(bench|fault)\]\]/{keep=0} keep' signoff/mosaic_pipe.toml; } > $(BUILD)/inputs/inputs.toml
	for run in $(INPUT_RUNS); do \
	  set -- $$(echo $$run | tr : ' '); name=$$1; peak=$$2; bin=$$3; duty=$$4; \
	  sed -e 's#\.\./cells/#../../cells/#' -e "s/^\.param apeak=.*/.param apeak=$$peak fin={$$bin\/(64*tper)}/" \
	    -e "s#{tper/2-100p}#{$$duty*tper-100p}#" benches/converter.sp > $(BUILD)/inputs/$$name.sp; \
	  amplitude=$$(python3 -c "print(2*$$peak)"); \
	  printf '\n[[bench]]\nname = "%s"\ndeck = "$(BUILD)/inputs/%s.sp"\npost = "python3 scripts/converter_post.py --cycles %s --samples 64 --amplitude %s"\nminutes = 120\n' \
	    $$name $$name $$bin $$amplitude >> $(BUILD)/inputs/inputs.toml; \
	done
	for run in $(INPUT_RUNS); do \
	  $(TIMED) $(SIGNOFF) sim $(BUILD)/inputs/inputs.toml $${run%%:*} --corner tt -j 1 --out $(BUILD)/inputs/$${run%%:*} > $(BUILD)/inputs/$${run%%:*}.log 2>&1 & \
	done; wait
	grep -h -E '^(error_lsb|rms_lsb|sndr_db|time:)' $(BUILD)/inputs/*.log

# each block's shortest bench and the converter at the crossed corners, outside CI
CROSSINGS := ff_hot_low,ss_hot_bcs,ff_cold_wcs
CROSSING_BENCHES ?= ota_ac bias_startup comparator power_up memory settle device_voltages converter
crossings: cosim
	for bench in $(CROSSING_BENCHES); do \
	  $(TIMED) $(SIGNOFF) sim sweeps/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out $(BUILD)/crossings/$$bench; \
	done

# strobe-delay sweep of stage 3, outside CI
strobe-sweep:
	for corner in tt ss_cold; do $(TIMED) $(SIGNOFF) sim sweeps/strobe.toml strobe_sweep --corner $$corner || exit 1; done

# stage 3's input range in the calibration set-up, 30 mismatch samples a corner, outside CI
calibration-range:
	$(TIMED) $(SIGNOFF) sim sweeps/calibration.toml calibration_range --corner ss_cold,ff_cold --samples 30 -j $(JOBS) --out $(BUILD)/calibration_range

# stage 1-2 core and its cells, all from one Magic run. Magic exits 0 after
# an error at the script's top level, so the outputs are removed first and must
# exist afterwards.
LAYOUT_CELLS := mdac_units boot cmfb mdac_ref12 mdac_sw12 bias ota core12
LAYOUT_GDS := $(LAYOUT_CELLS:%=$(BUILD)/layout/%.gds)

layout: $(LAYOUT_GDS) $(BUILD)/lvs/core12.sp

# LVS compares the drawn core with its schematic less the estimated wire
# loads, which the drawing replaces with its own wiring
$(BUILD)/lvs/core12.sp: cells/core12.sp
	mkdir -p $(@D)
	sed '/^cw/d' $< > $@

$(LAYOUT_GDS) &: layout/core12.tcl layout/resistor_layers.py
	mkdir -p $(BUILD)/layout
	rm -f $(LAYOUT_GDS)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(BUILD)/layout/core12.log 2>&1 || { tail -n 20 $(BUILD)/layout/core12.log; exit 1; }
	for gds in $(LAYOUT_GDS); do test -s $$gds || { tail -n 20 $(BUILD)/layout/core12.log; exit 1; }; done
	for gds in bias core12; do $(KLAYOUT) -zz -r layout/resistor_layers.py -rd gds=$(BUILD)/layout/$$gds.gds || exit 1; done

# picture of the unit array for doc/layout.rst
doc/mdac_units.png: $(BUILD)/layout/mdac_units.gds layout/snapshot.py
	$(KLAYOUT) -zz -r layout/snapshot.py -rd gds=$< -rd cell=mdac_units -rd png=$@

# picture of the whole core for doc/layout.rst and the README
doc/core12.png: $(BUILD)/layout/core12.gds layout/snapshot.py
	$(KLAYOUT) -zz -r layout/snapshot.py -rd gds=$< -rd cell=core12 -rd png=$@

test-units:
	$(TIMED) $(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

test-backend: $(BUILD)/tests/backend_tb.vvp
	$(TIMED) $(VVP) -n $<

# The deck loads backend_cosim.vvp and writes backend.log in its working folder
test-cosim: cosim
	cd $(BUILD)/cosim && $(TIMED) $(NGSPICE) -b ../../tests/cosim_smoke.sp

signoff: cosim layout
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(TIMED) $(SIGNOFF) run -j $(JOBS) $$config || exit 1; \
	done

test: test-units test-backend test-cosim signoff
