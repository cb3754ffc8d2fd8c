.PHONY: curves curves-detector curves-clock curves-trim curves-receiver curves-model curves-layout

CURVES := build/curves
CURVE_SIM = nice -n 10 $(SIGNOFF) sim signoff/abbwake.toml

# the datasheet's curves at tt, from runs of their own; the model's curve is made apart, from make sweep
curves: curves-detector curves-clock curves-trim curves-receiver curves-layout

curves-detector: layout
	$(CURVE_SIM) detector_curve --corner tt --out $(CURVES)/detector
	$(PYTHON) doc/plots.py detector --runs $(CURVES)

curves-clock:
	$(CURVE_SIM) oscillator --corner tt --at vdd=1.08,1.2,1.32 --at temp=0,27,70 -j 2 --out $(CURVES)/oscillator
	$(PYTHON) doc/plots.py clock --runs $(CURVES)

curves-trim:
	$(CURVE_SIM) frequency_trim --corner tt --out $(CURVES)/frequency_trim
	$(PYTHON) doc/plots.py trim --runs $(CURVES)

curves-receiver: layout cosim
	$(CURVE_SIM) receiver --corner tt --samples 0 --out $(CURVES)/receiver
	$(PYTHON) doc/plots.py receiver --runs $(CURVES)

# reads build/model_sweep/detection.csv, which make sweep writes
curves-model:
	$(PYTHON) doc/plots.py detection

curves-layout: layout
	$(PYTHON) doc/plots.py layout
