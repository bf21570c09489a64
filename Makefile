# Wasatch-Unroll receiver slice

PYTHON ?= python3
CONFIG = signoff/slice.toml

.PHONY: setup build channel test lane blocks trim crossed signoff clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# regenerate the channel netlist and check it against the committed one
channel: setup
	mkdir -p build/channel
	$(PYTHON) channel/backplane.py build/channel/backplane.sp
	diff -q channel/backplane.sp build/channel/backplane.sp

build: channel

test: build
	$(PYTHON) -m pytest -q tests

blocks: build
	signoff sim $(CONFIG) blocks --corner tt

# rows that miss end the run with an error; their open reasons follow from signoff/pending
lane: build
	signoff sim $(CONFIG) lane --corner tt || { echo "open rows of the specification and their reasons (signoff/pending):"; grep '^slice:spec:' signoff/pending; exit 1; }

# the trim bench's 20 mismatch samples at tt, three at a time
trim: build
	signoff sim $(CONFIG) trim --corner tt -j 3

# every block's shortest deck at the crossed corners and tt, recorded in doc/crossed.rst
crossed:
	$(PYTHON) -m wasatch.crossed

signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf build spec
