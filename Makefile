# Aalvane: device tables, sizing, netlists, layouts and sign-off of the front end

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout

VARIANTS := beam_loss area_monitor
VARIANT ?= beam_loss
CELLS := ota tswitch integrator pad_protection
TABLES := tswitch_fit.yaml hv_devices.csv hv_junction.csv clamp_forward.csv
SIZING := $(addprefix aalvane/,sizing.py request.py laws.py rate.py sheets.py units.py devices.py devicetable.py tswitch.py junction.py protection.py files.py layout/placement.py) \
	$(addprefix tables/,$(TABLES)) $(wildcard benches/*.sp)

VENV := .venv
PYTHON := $(VENV)/bin/python
KLAYOUT ?= klayout
SIGNOFF ?= signoff

.PHONY: all views devices netlist gds tables update-tables plot rate-figures check test signoff agreement centroid ring clean picture

all: $(addprefix build/tables/,$(TABLES)) $(foreach v,$(VARIANTS),build/$(v)/devices.json $(foreach c,$(CELLS),build/$(v)/netlist/$(c).spice build/$(v)/gds/$(c).gds))

# one variant, for the fault builds
views: devices netlist gds
devices: build/$(VARIANT)/devices.json
netlist: $(foreach c,$(CELLS),build/$(VARIANT)/netlist/$(c).spice)
gds: $(foreach c,$(CELLS),build/$(VARIANT)/gds/$(c).gds)

# python environment
$(VENV)/done: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

$(VENV)/plot: | $(VENV)/done
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[plot]'
	touch $@

# device tables from ngspice sweeps; signoff's rebuilt check holds them equal to the committed ones
tables: $(addprefix build/tables/,$(TABLES))

build/tables/tswitch_fit.yaml: aalvane/tswitch.py aalvane/spice.py | $(VENV)/done
	$(PYTHON) -m aalvane.tswitch $@ --runs build/runs/tswitch

build/tables/hv_devices.csv: aalvane/devicetable.py aalvane/spice.py | $(VENV)/done
	$(PYTHON) -m aalvane.devicetable $@

build/tables/hv_junction.csv: aalvane/junction.py aalvane/spice.py | $(VENV)/done
	$(PYTHON) -m aalvane.junction leak $@

build/tables/clamp_forward.csv: aalvane/junction.py aalvane/spice.py | $(VENV)/done
	$(PYTHON) -m aalvane.junction forward $@

# after a change of a sweep, the rebuilt tables replace the committed ones
update-tables: tables
	cp $(addprefix build/tables/,$(TABLES)) tables/

plot: doc/tswitch_trade.png doc/rate_error.png

doc/tswitch_trade.png: tables/tswitch_fit.yaml aalvane/plots.py aalvane/tswitch.py | $(VENV)/plot
	$(PYTHON) -m aalvane.plots $< $@

doc/rate_error.png: doc/rate_figures.csv aalvane/plots.py aalvane/rate_figures.py | $(VENV)/plot
	$(PYTHON) -m aalvane.plots $< $@

# the count-rate figures of both variants, read after `make signoff`, which this target does not run
rate-figures: | $(VENV)/done
	$(PYTHON) -m aalvane.rate_figures collect doc/rate_figures.csv
	$(PYTHON) -m aalvane.rate_figures tables doc/rate_figures.csv doc/rate_figures.rst

doc/rate_figures.rst: doc/rate_figures.csv aalvane/rate_figures.py | $(VENV)/done
	$(PYTHON) -m aalvane.rate_figures tables $< $@

# sizing: device list, prediction sheet and filled benches of one variant
build/%/devices.json: requests/%.yaml $(SIZING) | $(VENV)/done
	$(PYTHON) -m aalvane.sizing $< build/$*

$(foreach c,$(CELLS),build/%/netlist/$(c).spice) &: build/%/devices.json aalvane/netlist.py aalvane/units.py | $(VENV)/done
	$(PYTHON) -m aalvane.netlist $< build/$*/netlist

# The kit's PCell library writes fixed names under TMPDIR when it loads, so every run gets its own.
$(foreach c,$(CELLS),build/%/gds/$(c).gds) &: build/%/devices.json aalvane/devices.py aalvane/units.py $(filter-out aalvane/layout/picture.py,$(wildcard aalvane/layout/*.py))
	scratch=$$(mktemp -d) && TMPDIR=$$scratch $(KLAYOUT) -zz -r aalvane/layout/generate.py -rd devices=$< -rd out=build/$*/gds; status=$$?; rm -rf $$scratch; exit $$status

# integrator layout pictures for the documents
picture: $(foreach v,$(VARIANTS),build/$(v)/gds/integrator.gds doc/integrator_$(v).png)

doc/integrator_%.png: build/%/gds/integrator.gds aalvane/layout/picture.py
	scratch=$$(mktemp -d) && TMPDIR=$$scratch $(KLAYOUT) -zz -r aalvane/layout/picture.py -rd gds=$< -rd out=$@; status=$$?; rm -rf $$scratch; exit $$status

# Tests and sign-off. The tests and the two sign-off runs go side by side, because each on its
# own leaves a core idle for long stretches (extraction, LVS, a fault's build, the last corner).
check: | $(VENV)/done
	$(MAKE) --no-print-directory -j3 --output-sync=target test agreement centroid ring

# some tests simulate the extracted block, so they need every view built first
test: all | $(VENV)/done
	$(PYTHON) -m pytest -q

# only SIGNOFF PASS or OPEN may pass; the pipe hides the exit code, so the last line is read
signoff: $(addprefix signoff-,$(VARIANTS))

signoff-%: all
	start=$$(date +%s); $(SIGNOFF) run signoff/frontend.toml -D variant=$* | tee build/signoff-$*.out; \
	echo "signoff of $* took $$(( $$(date +%s) - start )) s"
	tail -n 1 build/signoff-$*.out | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'

# every matched group of each variant's GDS within a tenth of its unit pitch of one centroid
centroid: $(addprefix centroid-,$(VARIANTS))

centroid-%: all
	$(KLAYOUT) -zz -r aalvane/checks/centroid.py -rd devices=build/$*/devices.json -rd gds=build/$*/gds

# the summing node's devices and low metal inside one closed ptap ring on VSS in each variant's integrator
ring: $(addprefix ring-,$(VARIANTS))

ring-%: all
	$(KLAYOUT) -zz -r aalvane/checks/ring.py -rd gds=build/$*/gds/integrator.gds -rd net=IN

# every predicted figure against its simulated twin; exits 1 on a miss that signoff/pending does not list
agreement: $(addprefix agreement-,$(VARIANTS))

agreement-%: signoff-%
	$(PYTHON) -m aalvane.checks.agreement $*

clean:
	rm -rf build
