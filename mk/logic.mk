COSIM_SOURCES := rtl/correlator.sv rtl/correlator_cosim.sv
COSIM_WORK := build/cosim/verilated
COSIM_CHECK := build/cosim/check

.PHONY: cosim cosim-check logic
all: cosim

cosim: build/cosim/correlator.so

# vlnggen names its output after the first .v file and finds none among .sv
# sources, so the library comes out as a hidden ".so" and is renamed. the port
# order is checked because the d_cosim pin list in cells/correlator.spice relies on it
build/cosim/correlator.so: $(COSIM_SOURCES)
	rm -rf $(COSIM_WORK)
	mkdir -p $(COSIM_WORK)
	cd $(COSIM_WORK) && ngspice -b vlnggen -- -j 2 --top-module correlator_cosim \
		$(addprefix ../../../,$(COSIM_SOURCES)) > build.log 2>&1 \
		|| { cat build.log; exit 1; }
	test -f $(COSIM_WORK)/.so || { cat $(COSIM_WORK)/build.log; exit 1; }
	test "$$(grep -o 'pins_[a-z]*' $(COSIM_WORK)/_obj_dir/inputs.h | tr '\n' ' ')" = "pins_high pins_low " \
		|| { echo "unexpected d_cosim input order in $(COSIM_WORK)/_obj_dir/inputs.h"; exit 1; }
	mv $(COSIM_WORK)/.so $@

# the decks' $ROOT is filled in here, as signoff does in its own runs. a
# library that fails to load is only a message in ngspice and the run goes on
# with the outputs held low, so the log is searched for it
cosim-check: cosim
	rm -rf $(COSIM_CHECK)
	mkdir -p $(COSIM_CHECK)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(COSIM_CHECK)/
	sed 's|\$$ROOT|$(CURDIR)|g' cells/correlator.spice > $(COSIM_CHECK)/correlator.spice
	for deck in correlator_cosim correlator_cosim_40; do \
		sed -e 's|\$$ROOT/cells/correlator.spice|correlator.spice|' -e 's|\$$ROOT|$(CURDIR)|g' \
			benches/$$deck.cir > $(COSIM_CHECK)/$$deck.cir; \
		(cd $(COSIM_CHECK) && PDK=ihp-sg13g2 ngspice -b $$deck.cir > $$deck.log 2>&1); \
		grep -E '^supply|^STOP|^cosim_failures' $(COSIM_CHECK)/$$deck.log; \
		! grep -q -E '^Error|failed to load' $(COSIM_CHECK)/$$deck.log || exit 1; \
		grep -q '^cosim_failures = 0$$' $(COSIM_CHECK)/$$deck.log || exit 1; \
	done

logic:
	$(PYTHON) benches/logic.py
