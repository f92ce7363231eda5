# Gurd read path

PYTHON ?= python3
CORNER ?= tt
CONFIG := signoff/gurd.toml
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1

.PHONY: all deps test lane model logic flow eye delay offset offset-corners channel plots margins signoff clean

all: test

# Install the Python packages the project imports
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Unit tests of the channel and the measurements
test: deps
	$(PYTHON) -m pytest -v tests

# Model, training on it, then the transistor lane at the logic's codes, at one corner
lane: deps
	signoff sim $(CONFIG) lane --corner $(CORNER)

# Model bench at one corner: block characterisation, statistical eye, training and wake
model: deps
	signoff sim $(CONFIG) model --corner $(CORNER)

# Logic bench: RTL on the bit-level model, with the reset test
logic: deps
	signoff sim $(CONFIG) logic

# Both sides of the logic through the OpenROAD flow for ASAP7 at its slow and fast corners
flow: deps
	signoff sim $(CONFIG) flow

# Eye picture of the last lane run at one corner
eye: deps
	$(PYTHON) benches/eyeplot.py build/signoff/gurd/spec/lane/$(CORNER) doc/img/lane_eye_$(CORNER).png --corner $(CORNER)

# Deskew and strobe delay lines over every code
delay: deps
	signoff sim $(CONFIG) delay --corner $(CORNER)

# Offset trim of 50 mismatch seeds at one corner (about 4 CPU minutes, two ngspice runs at a time)
offset: deps
	signoff sim $(CONFIG) offset --corner $(CORNER)

# Offset trim at every corner, two corners at a time with three ngspice runs each
offset-corners: deps
	OFFSET_WORKERS=3 signoff sim $(CONFIG) offset -j 2 --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --out build/offset_corners

# Coil channel of one corner into build/channel
channel: deps
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) -m channel --out build/channel/$(CORNER)

# Datasheet plots
plots: deps
	$(PYTHON) -m channel.plots

# Front end with its wire load at 1 and 2 times, every corner, into the margins table. Four benches
# at a time, because each lane runs two decks and a lane slowed by more sharing passes its time-out
# (about three hours)
MARGINS_SOURCE = commit $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- cells benches model channel rtl || echo ' with uncommitted changes')
margins: deps
	-signoff sim $(CONFIG) lane model offset hysteresis --at front_wire_scale=1,2 -j 4 --out build/margins
	$(PYTHON) benches/margins.py doc/margins.rst build/margins --source "$(MARGINS_SOURCE)"

# Whole sign-off
signoff: deps
	signoff run $(CONFIG)

clean:
	rm -rf build
