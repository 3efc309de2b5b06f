# LEVAR make targets

PYTHON ?= python3
CONFIG := signoff/levar.toml
CORNER ?= tt

.PHONY: all channel test lane strobe frontend slicer demux master deskew offset signoff clean

all: channel

# Channel model, generated
channel: channel/channel.sp

channel/channel.sp: channel/make_channel.py
	$(PYTHON) channel/make_channel.py

# Unit tests of the project's own measurement and model code
test: channel
	$(PYTHON) -m pytest -q tests

# Transistor lane and strobe path at one corner
lane: channel
	signoff sim $(CONFIG) lane --corner $(CORNER)

strobe: channel
	signoff sim $(CONFIG) strobe --corner $(CORNER)

# Block benches at one corner
frontend slicer demux master deskew:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Offset mismatch bench, 20 samples at one corner
offset:
	signoff sim $(CONFIG) offset --corner $(CORNER)

# Whole sign-off
signoff: channel
	signoff run $(CONFIG)

clean:
	rm -rf build
