# Estavo 12-bit mismatch-shaping SAR ADC (SKY130)
#   make            build the co-simulated logic (build/adc_cosim.vvp) and the drawn
#                   capacitor core (build/capcore.gds)
#   make doc/capcore.png   the picture of the drawn core, from its GDS
#   make convert    build, then convert the 8 DC inputs at typical (whole converter)
#   make test       the project's own tests (measurement code, logic bench, reset test)
#   make check      the test command of CI: build, test, then signoff run, whole, on both
#                   configurations, and the time each bench run took
#   make signoff    signoff run, whole, on both configurations (the drawn core, the converter)
#   make crossings  each block's shortest bench at the crossings of the ranges that the
#                   locked corners leave out (crossings/crossings.toml), then the OTA's
#                   loops at every crossing of process, supply end and temperature end
#                   (crossings/ota_loops.toml); outside CI
#   make mismatch   the converter over 20 fixed-seed mismatch samples at typical
#                   (mismatch/mismatch20.toml), then the 8 inputs in reverse order at typical
#                   and up to the worst sample (mismatch/reverse.toml); outside CI, about two
#                   hours on 8 cores; doc/mismatch.md records it
#   make doc/dcerr.png     the DC error of the 8 inputs at each corner, from the convert
#                   bench's logs of a whole signoff run (build/signoff/adc/spec/convert)
#   make doc/spectrum.png  the decimated spectra of the model bench's two records at
#                   ss_hot, shaping on and off (SHAPED=, UNSHAPED=, SPECTRUM_CORNER=), from a
#                   whole signoff run
#   make model      the model bench at typical (block runs, then the model's spectra)
#   make plots      both plots; they read build outputs, so they are not part of make test
#                   (SOURCE="..." names the run on each plot)
#   make flow       the logic (adc_ctrl with its selector) through the kit's stock OpenROAD
#                   flow on sky130hd in build/flow, then its figures (flow/run.sh; about
#                   3.5 minutes; signoff run runs it too, as the bench flow)
PYTHON ?= python3
# the Python that has KLayout's module (klayout.db, klayout.lay)
PYTHON_EXE ?= python3
IVERILOG ?= iverilog
RTL := rtl/selector.sv rtl/adc_ctrl.sv

.PHONY: all convert model test logic signoff crossings mismatch flow check clean plots doc/dcerr.png doc/spectrum.png
all: build/adc_cosim.vvp build/capcore.gds

build/adc_cosim.vvp: sim/adc_cosim.sv $(RTL)
	@mkdir -p build
	$(IVERILOG) -g2012 -o $@ sim/adc_cosim.sv $(RTL)

build/capcore.gds: layout/capcore.py
	@mkdir -p build
	$(PYTHON_EXE) layout/capcore.py

doc/capcore.png: build/capcore.gds layout/plot_capcore.py
	$(PYTHON_EXE) layout/plot_capcore.py

convert: all
	signoff sim signoff/adc.toml convert --corner tt --samples 0

model: all
	signoff sim signoff/adc.toml model --corner tt

test: all
	$(PYTHON) -m pytest -q tests
	sh tests/logic/run.sh

signoff: all
	signoff run signoff/capcore.toml
	signoff run signoff/adc.toml

crossings: all
	@status=0; signoff run crossings/crossings.toml || status=$$?; \
	signoff run crossings/ota_loops.toml || status=$$?; \
	exit $$status

# a record: the reverse run goes on when a row of the 20 samples misses; either one's miss
# sets the exit code
mismatch: all
	@status=0; signoff run mismatch/mismatch20.toml || status=$$?; \
	signoff run mismatch/reverse.toml || status=$$?; \
	exit $$status

flow:
	sh flow/run.sh

# signoff's own exit code decides; the bench times are printed either way
check: test
	@status=0; signoff run signoff/capcore.toml || status=$$?; \
	signoff run signoff/adc.toml || status=$$?; \
	$(PYTHON) scripts/bench_times.py build/signoff/capcore/spec build/signoff/adc/spec || true; \
	exit $$status

# datasheet plots from build outputs (remade each time: the outputs are not tracked here)
# the model bench's records at the hot corner of least mobility (model/run.py: bin 131)
SPECTRUM_CORNER ?= ss_hot
SHAPED ?= build/signoff/adc/spec/model/$(SPECTRUM_CORNER)/shaped.txt
UNSHAPED ?= build/signoff/adc/spec/model/$(SPECTRUM_CORNER)/unshaped.txt
SPECTRUM_BIN ?= 131
SPECTRUM_LEVEL ?= -3

plots: doc/dcerr.png doc/spectrum.png

doc/dcerr.png:
	$(PYTHON) doc/plot_dcerr.py --spec build/signoff/adc/spec/convert --out $@ $(if $(SOURCE),--source "$(SOURCE)")

doc/spectrum.png:
	@test -n "$(SPECTRUM_BIN)" || { echo "make: name the tone's bin, SPECTRUM_BIN=K" >&2; exit 1; }
	$(PYTHON) model/plot_spectrum.py $(SHAPED) $(UNSHAPED) --bin $(SPECTRUM_BIN) \
	    --level $(SPECTRUM_LEVEL) --out $@ $(if $(SOURCE),--source "$(SOURCE)")

clean:
	rm -rf build
