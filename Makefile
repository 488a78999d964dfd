PYTHON ?= python3.11
VENV := .venv
ROWGM := $(VENV)/bin/rowgm
POINT := designs/ota/point.toml
VIEWS := build/views/ota/ota.spice build/views/ota/ota.params.spice build/gds/ota.gds

# a failed step leaves no target that make would take as built
.DELETE_ON_ERROR:

.PHONY: all install tables charts tables-benchmark views integrator size branch loop accept signoff tempco wiring differences test sampling-noise clean

all: views

install: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir --upgrade pip
	$(VENV)/bin/pip install --quiet --no-cache-dir -e '.[test,docs]'
	touch $@

TABLES := build/tables/tt/nfet.npz

tables: $(TABLES)

# one stamp for all tables, which one run builds together
$(TABLES): $(VENV)/.installed designs/ota.toml signoff/ota.limits.toml $(wildcard rowgm/*.py)
	$(ROWGM) tables --request designs/ota.toml

# the charts are committed with docs/tables.md
charts: $(TABLES)
	$(VENV)/bin/python -m rowgm.charts --request designs/ota.toml --output docs/tables

# JOBS=N sets the workers, else the cores that make may use
tables-benchmark: $(VENV)/.installed
	$(VENV)/bin/python -m rowgm.benchmark --request designs/ota.toml $(if $(JOBS),--jobs $(JOBS))

views: $(VIEWS)

$(VIEWS) &: $(VENV)/.installed $(POINT) $(wildcard rowgm/*.py rowgm/layout/*.py)
	$(ROWGM) views --point $(POINT)

INTEGRATOR := $(addprefix build/views/integrator/,branch.toml load.toml branch.spice branch.params.spice)

integrator: $(INTEGRATOR)

$(INTEGRATOR) &: $(TABLES) $(VIEWS) designs/ota.toml $(POINT) $(wildcard rowgm/*.py)
	$(ROWGM) integrator --request designs/ota.toml --point $(POINT)

SIZE := build/views/ota/point.toml build/views/ota/predictions.toml

size: $(SIZE)

# the sizing runs the integrator's study itself, from the request's first input capacitance
$(SIZE) &: $(TABLES) designs/ota.toml designs/ota/wiring.toml designs/ota/differences.toml $(wildcard rowgm/*.py)
	$(ROWGM) size --request designs/ota.toml

branch: $(INTEGRATOR)
	$(ROWGM) branch --request designs/ota.toml

# the integrator loop at every corner, outside CI; CLOCKS=N sets the clocks, JOBS=N the workers
loop: views integrator
	$(ROWGM) loop $(if $(CLOCKS),--clocks $(CLOCKS)) $(if $(JOBS),--jobs $(JOBS))

# copies the small views into designs/ for committing: the sized point becomes the signed-off point, and the views
# and the integrator are then drawn from it
accept: size
	mkdir -p designs/ota/sized
	cp $(SIZE) designs/ota/sized/
	cp build/views/ota/point.toml $(POINT)
	$(MAKE) views integrator
	cp build/views/ota/ota.spice designs/ota/ota.spice
	mkdir -p designs/integrator
	cp $(INTEGRATOR) designs/integrator/

signoff: views integrator size
	signoff run signoff/ota.toml
	$(ROWGM) resistors

# after a sign-off run, outside CI: the wiring table of its extracted netlist, committed for the sizing to read
wiring: $(VENV)/.installed
	$(ROWGM) wiring write --netlist build/signoff/ota/netlists/ota.spice

# after a sign-off run of a point that the sizing drew, outside CI: its extracted ac figures less the model's, which
# the next `make size` carries; SIZED=path names a point signed off on a copy
differences: $(VENV)/.installed
	$(ROWGM) differences --point $(or $(SIZED),$(POINT))

# after a sign-off run: its ac and slew points and the branch transient with the res_xhigh_po body's tc put back by length
tempco: $(TABLES) $(INTEGRATOR)
	$(ROWGM) tempco

# the transient noise run of one sampling branch, outside CI: about two hours on one core
sampling-noise: $(INTEGRATOR)
	$(VENV)/bin/python -m rowgm.sampling_noise

test: tables views integrator size
	$(VENV)/bin/python -m pytest -q
	signoff run signoff/ota.toml
	signoff sim signoff/ota.toml ac --schematic
	$(ROWGM) resistors
	$(ROWGM) wiring check
	$(ROWGM) gap
	$(ROWGM) arrangement
	$(ROWGM) tempco
	$(ROWGM) second-look

clean:
	rm -rf build
