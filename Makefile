PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/discriminator.toml

.PHONY: all tables stimulus rtl layout test deps plot-deps pytest logic-test signoff sweeps clean

all: tables stimulus rtl

tables: build/tables/delay.csv

build/tables/delay.csv: sizing/gmid.py
	$(PYTHON) sizing/gmid.py --out build/tables

stimulus: build/stim/decode_input.sp

build/stim/decode_input.sp: discrim/stimulus.py
	$(PYTHON) -m discrim.stimulus --out $@

rtl: build/rtl/controller_cosim.vvp build/rtl/controller_cells.sp build/rtl/calibration_cosim.vvp build/rtl/controller_calibration.sp

build/rtl/controller_cosim.vvp: rtl/controller.sv rtl/controller_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/controller.sv rtl/controller_cosim.sv

# the calibration bench runs its input logic in the controller's Icarus simulation
build/rtl/calibration_cosim.vvp: rtl/controller.sv rtl/controller_cosim.sv benches/calibration_input.sv benches/calibration_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

build/rtl/controller_calibration.sp: circuits/controller.sp scripts/calibration_controller.py
	$(PYTHON) scripts/calibration_controller.py --output $@

test: pytest logic-test signoff

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check pytest gdstk

plot-deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check matplotlib

pytest: all deps
	$(PYTHON) -m pytest -q tests

build/rtl/controller_cells.sp: rtl/controller.sv scripts/controller_cells.py
	mkdir -p build/rtl
	TMPDIR=/tmp $(PYTHON) scripts/controller_cells.py --output $@

layout: deps build/layout/quad.gds

build/layout/quad.gds: layout/quad.py
	$(PYTHON) layout/quad.py --out build/layout

logic-test: build/rtl/controller_tb.vvp
	vvp -n build/rtl/controller_tb.vvp

build/rtl/controller_tb.vvp: rtl/controller.sv rtl/tb/controller_tb.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/controller.sv rtl/tb/controller_tb.sv

# the quad's short configuration runs beside the long one, on two of the cores
signoff: all layout
	signoff run signoff/quad.toml -j 2 > build/quad-signoff.log 2>&1 & quad=$$!; \
	signoff run $(CONFIG); status=$$?; \
	wait $$quad || status=1; \
	cat build/quad-signoff.log; exit $$status

doc/quad-layout.png: build/layout/quad.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py build/layout/quad.gds --cell quad --out $@ --width 1000

# error rate against deviation on the model, outside CI
RUN ?= commit $(shell git rev-parse --short HEAD) of $(shell date -u +%Y-%m-%d)

sweeps: all plot-deps
	$(PYTHON) scripts/sweeps.py --run "$(RUN)"

clean:
	rm -rf build
