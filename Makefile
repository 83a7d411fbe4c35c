PYTHON ?= python3
CONFIG := signoff/rf16x16.toml
CORNER ?= tt
BENCHES := macro_typical checkerboard read_access sleep_leakage hold_margin replica_trim active_power wake

.PHONY: test unit signoff pending sizing blocks netlists $(BENCHES) main

# main job: the whole-macro checkerboard with a long sleep at tt
main: macro_typical

test: unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

sizing:
	for corner in tt ss ff sf fs; do $(PYTHON) tools/sizing.py $$corner; done

netlists:
	$(PYTHON) tools/write_column.py
	$(PYTHON) tools/write_core.py

# block benches of the decoder and the control block, outside signoff
blocks:
	$(PYTHON) tools/ngdev.py benches/unit/rowdec_tt.sp --corner $(CORNER)
	$(PYTHON) tools/ngdev.py benches/unit/ctrl_tt.sp --corner $(CORNER)
