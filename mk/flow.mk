.PHONY: flow input-caps

# the stock flow on the correlator, also run by the flow bench in its own folder
flow:
	flow/run.sh build/flow

# input loads of cells/correlator.spice from the routed netlist of 'make flow'
input-caps:
	$(PYTHON) flow/input_caps.py
