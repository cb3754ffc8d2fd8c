.PHONY: layout
all: layout

layout: build/gds/afe.gds

build/gds/afe.gds: layout/afe.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/afe.py -rd output=$@
