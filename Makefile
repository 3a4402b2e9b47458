# Sigla benches and checks; signoff does the judging.
CORNER ?= tt
PYTHON ?= python3
GDS = build/gds/strobe_rx.gds
KLAYOUT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r

# a half-written layout is not left behind for the next make to trust
.DELETE_ON_ERROR:

.PHONY: all test blocks lane lane24 logic flow signoff crossed plots noise layout layout-png clean

all: test

# the Python packages of requirements.txt, installed once for every target that runs Python
PACKAGES = build/packages.stamp
$(PACKAGES): requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

test: $(PACKAGES)
	$(PYTHON) -m pytest -q tests

blocks: layout $(PACKAGES)
	signoff sim signoff/sigla.toml blocks --corner $(CORNER)

lane: layout $(PACKAGES)
	signoff sim signoff/sigla.toml lane --corner $(CORNER)

# the stretch row prbs_2g4, outside CI: the lane at 2.4 Gb/s on codes the model trained at that rate
lane24: layout $(PACKAGES)
	$(PYTHON) -m sigla.bench lane24 --corner tt

logic: $(PACKAGES)
	$(PYTHON) -m sigla.logic

flow: $(PACKAGES)
	$(PYTHON) -m sigla.flow

signoff: $(PACKAGES)
	signoff run signoff/sigla.toml

# the crossed corners, outside CI; doc/crossed_corners.rst records the last run
crossed: layout $(PACKAGES)
	$(PYTHON) -m sigla.crossed

# slicer noise and strobe jitter from .noise runs at every corner, about 3 CPU-minutes a corner
noise: $(PACKAGES)
	for corner in tt ss_hot ss_cold ff_cold ff_hot; do $(PYTHON) -m sigla.noise --corner $$corner || exit 1; done

# the plots of the datasheet, from the folders of the last `signoff run signoff/sigla.toml`
RUN ?= build/signoff/sigla/spec
plots: $(PACKAGES)
	$(PYTHON) -m sigla.blocks.channel --plot doc/channel_loss.png --corner tt
	$(PYTHON) -m sigla.plots eye $(RUN)/lane/tt/lane/run doc/eye_tt.png
	$(PYTHON) -m sigla.noise --corner tt --out build/noise/tt/noise.txt
	$(PYTHON) -m sigla.plots bathtub $(RUN)/blocks/tt/model/model_params.txt doc/bathtub_tt.png --work build/plots/tt --noise build/noise/tt/noise.txt
	$(PYTHON) -m sigla.plots training $(RUN)/blocks/tt/model/model_params.txt doc/training_tt.png --work build/plots/tt

# model/params from the blocks bench under signoff, which simulates the drawn strobe_rx
.PHONY: params
params: layout $(PACKAGES)
	for corner in tt ss_hot ss_cold ff_cold ff_hot; do $(PYTHON) -m sigla.model signoff-params --corner $$corner || exit 1; done

layout: $(GDS)

# redrawn when the script or the netlist that it takes its sizes from changes
build/gds/strobe_rx.gds build/lef/strobe_rx.lef &: layout/strobe_rx.py layout/lef.py layout/netlist.py spice/strobe_rx.sp
	$(KLAYOUT) layout/strobe_rx.py

layout-png: layout $(PACKAGES)
	$(PYTHON) layout/strobe_rx_png.py

clean:
	rm -rf build
