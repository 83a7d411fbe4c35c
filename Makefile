PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
KLAYOUT := env KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
CONFIG := signoff/rf16x16.toml
COLUMN := signoff/column.toml
CORNER ?= tt
BENCHES := checkerboard read_access sleep_leakage hold_margin replica_trim active_power wake model cal_retention cal_hold
LOGIC := logic flow
MODEL_CORNERS := tt ss ff sf fs

.PHONY: test unit signoff pending sizing crossings blocks netlists layout plots $(BENCHES) $(LOGIC) cal-cases datasheet-plots main

# main job: the whole-macro checkerboard with a long sleep at tt
main: layout
	signoff sim $(CONFIG) checkerboard --corner tt

test: unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

# Both configurations run even when the first fails, so that every open item is printed.
signoff: layout
	signoff run $(COLUMN); column=$$?; signoff run $(CONFIG); macro=$$?; exit $$((column | macro))

# the column drawn, extracted by signoff and its fingers merged for the benches
layout:
	$(KLAYOUT) -r layout/rf_column.py
	signoff extract $(COLUMN) rf_column
	$(PYTHON) tools/merge_fingers.py build/extracted/rf_column.spice build/extracted/rf_column_merged.spice

plots: layout
	$(KLAYOUT) -r layout/plot_column.py

# the datasheet's curves, from the model runs of cal-cases and the last signoff run
datasheet-plots:
	$(PYTHON) tools/plot_datasheet.py build/model_runs build/signoff/rf16x16/spec

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

$(BENCHES): layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the logic's bench and the stock flow have no corners
$(LOGIC):
	signoff sim $(CONFIG) $@ --corner tt

# the logic bench's cases from the model at the five corners, kept in build/model_runs; a missed row
# stops nothing here, a missing record does
cal-cases: layout
	mkdir -p build/model_runs
	for corner in $(MODEL_CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner; \
	  run=build/signoff/rf16x16.sim.model/spec/model/$$corner; \
	  cp $$run/model_holds.json build/model_runs/$$corner.json || exit 1; \
	  cp $$run/model_codes.csv build/model_runs/$$corner.csv || exit 1; \
	  cp $$run/command.log build/model_runs/$$corner.log || exit 1; \
	done
	$(PYTHON) tools/write_cal_cases.py $(foreach corner,$(MODEL_CORNERS),build/model_runs/$(corner).json)

# shortest bench of each block at the crossings of the supply and temperature ranges (doc/crossings.md)
CROSSINGS := ss:vdd=1.32 ff:vdd=1.08 ss:temp=85 ff:temp=0
crossings: layout
	mkdir -p build/crossings
	for crossing in $(CROSSINGS); do corner=$${crossing%%:*}; at=$${crossing#*:}; \
	  for bench in replica_trim read_access; do \
	    signoff sim $(CONFIG) $$bench --corner $$corner --at $$at > build/crossings/$$bench.$$corner.$$at.log 2>&1; \
	  done; \
	  signoff sim $(COLUMN) column_read --corner $$corner --at $$at > build/crossings/column_read.$$corner.$$at.log 2>&1; \
	done; grep -h "^column_read\|^replica_trim\|^read_access" build/crossings/*.log

sizing:
	for corner in tt ss ff sf fs; do $(PYTHON) tools/sizing.py $$corner; done

netlists:
	$(PYTHON) tools/write_column.py
	$(PYTHON) tools/write_core.py

# block benches of the decoder and the control block, outside signoff
blocks:
	$(PYTHON) tools/ngdev.py benches/unit/rowdec_tt.sp --corner $(CORNER)
	$(PYTHON) tools/ngdev.py benches/unit/ctrl_tt.sp --corner $(CORNER)
