PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
CORNER ?= tt
OUT ?= build/signoff/make
CROSSING_BENCHES = comparator gm_thd gm_noise cmfb dac loop_dc

.PHONY: all loop layout test pytest signoff crossings sweeps demod_record pictures deps clean

all: loop

loop: layout
	signoff sim signoff/camadsm.toml loop_dc --corner $(CORNER) --samples 0 --out $(OUT)

# drawn core, its extraction and the extracted DAC with each unit group merged
# a layout that does not match its schematic is extracted to no netlist, and signoff run reports the mismatch
layout:
	$(KLAYOUT_PYTHON) layout/core.py build/layout
	rm -f build/extracted/adsm_dac.spice build/layout/adsm_dac.extracted.spice
	-signoff extract signoff/camadsm_core.toml adsm_dac
	if [ -f build/extracted/adsm_dac.spice ]; then \
	  $(PYTHON) layout/merge_units.py build/extracted/adsm_dac.spice build/layout/adsm_dac.extracted.spice; \
	fi

# outside CI: the specification's ranges where no locked corner reaches, failures kept in the logs
crossings: layout
	mkdir -p build/crossings
	-signoff sim signoff/camadsm.toml $(CROSSING_BENCHES) --corner ss_cold --at vdd=1.9 --samples 0 \
	  --out build/crossings/ss_cold_1v9 2>&1 | tee build/crossings/ss_cold_1v9.txt
	-signoff sim signoff/camadsm.toml $(CROSSING_BENCHES) --corner ff_hot --at vdd=1.7 --samples 0 \
	  --out build/crossings/ff_hot_1v7 2>&1 | tee build/crossings/ff_hot_1v7.txt
	-signoff sim crossings/camadsm_crossings.toml $(CROSSING_BENCHES) --corner ss_passive_low,ff_passive_high \
	  --samples 0 --out build/crossings/passives 2>&1 | tee build/crossings/passives.txt
	-signoff sim crossings/camadsm_crossings.toml loop_dc --corner tt_res_high_cold,tt_res_high_hot --samples 0 \
	  --out build/crossings/res_high 2>&1 | tee build/crossings/res_high.txt
	-signoff sim crossings/camadsm_crossings.toml loop_dc --corner ss_passive_low,ff_passive_high --samples 10 \
	  --out build/crossings/passives_mismatch 2>&1 | tee build/crossings/passives_mismatch.txt
	rm -rf build/crossings/step_edge
	rsync -a --exclude build --exclude .git ./ build/crossings/step_edge/
	mkdir -p build/crossings/step_edge/build && cp -r build/layout build/crossings/step_edge/build/
	patch -d build/crossings/step_edge -p1 < crossings/step_edge.patch
	-cd build/crossings/step_edge && signoff sim crossings/camadsm_crossings.toml loop_dc --corner tt_cold,tt_hot \
	  --samples 0 --out build/step_edge 2>&1 | tee ../step_edge.txt
	-cd build/crossings/step_edge && signoff sim crossings/camadsm_crossings.toml loop_dc \
	  --corner tt_cold_1v7,tt_cold_1v9,tt_hot_1v7,tt_hot_1v9 --samples 0 --out build/step_edge_supply 2>&1 \
	  | tee ../step_edge_supply.txt
	-cd build/crossings/step_edge && signoff sim crossings/camadsm_crossings.toml loop_dc_code3 loop_dc_code4 \
	  --corner tt_cold --samples 0 --out build/step_edge_forced 2>&1 | tee ../step_edge_forced.txt

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

test: pytest signoff

clean:
	rm -rf build

# outside CI: model sweeps at tt, too long for CI
sweeps: layout
	signoff sim sweeps/camadsm_sweeps.toml model_sweep --corner tt --samples 0 --out build/sweeps

# outside CI: the demodulator testbench's sine record at tt, cut to its first 32 codes after the support
# the flow's activity power reads the committed tests/cases/demod_sine_tt.edges, so run this when the model changes
demod_record: layout
	signoff sim signoff/camadsm.toml demodulator --corner tt --samples 0 --out build/demod_record
	$(PYTHON) -m adsm.demod_record build/demod_record/spec/demodulator/tt/logic/sine.edges tests/cases/demod_sine_tt.edges

# datasheet pictures from a whole signoff run, the sweeps and the drawn core
pictures: layout
	$(PYTHON) -m adsm.plots build/signoff/camadsm doc build/sweeps
	$(KLAYOUT_PYTHON) layout/picture.py build/layout doc
