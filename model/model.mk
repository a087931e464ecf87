# MODEL
MODEL_BUILD := build/model

.PHONY: model

model: $(MODEL_BUILD)/bagwin_wta.osdi

$(MODEL_BUILD)/bagwin_wta.osdi: model/bagwin_wta.va
	@mkdir -p $(@D)
	openvaf $< -o $@ >$(MODEL_BUILD)/openvaf.log 2>&1 || { cat $(MODEL_BUILD)/openvaf.log; exit 1; }

# RESOLUTION
# Run by hand and never in CI: the model over separations of 2 to 40 mV, each with the
# same Gaussian offset draws, two ngspice runs at a time. SIGMA_MV has no default and
# must be given, as the offset_sigma row at vrest 0.9 measured on the present circuit.
# The plot needs matplotlib in PLOT_PYTHON.
SIGMA_MV ?=
RESOLUTION_DRAWS ?= 100
PLOT_PYTHON ?= python3

.PHONY: resolution
resolution: model
	@test -n "$(SIGMA_MV)" || { echo "resolution: give SIGMA_MV, the offset sigma per cell in mV" >&2; exit 1; }
	python3 -m model.resolution run --sigma-mv $(SIGMA_MV) --draws $(RESOLUTION_DRAWS) --jobs 2 --out build/resolution
	$(PLOT_PYTHON) -m model.resolution plot --out build/resolution
