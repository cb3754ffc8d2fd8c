SWEEP_OUT := build/model_sweep

.PHONY: sweep

# detection probability against RF power from the model, with its block runs at each corner
sweep: layout
	$(SIGNOFF) sim signoff/abbwake.toml model --corner tt,ss_cold,ff_hot -j 2 --out $(SWEEP_OUT)
	$(PYTHON) benches/model.py --csv $(SWEEP_OUT)/detection.csv \
		--sweep $(foreach corner,tt ss_cold ff_hot,$(corner)=$(SWEEP_OUT)/spec/model/$(corner)/model.json)
