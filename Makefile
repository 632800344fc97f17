# armoredring
PYTHON ?= python3
CONFIG := signoff/armoredring.toml
CORNER ?= tt_025C_1v80
CORNERS := tt_025C_1v80 ss_125C_1v71 ff_n40C_1v89
RING_GDS := build/layout/ring.gds
export OMP_NUM_THREADS := 1

.PHONY: all build deps test loop loop-slow model logic flow aggressor ring ring-settle bench signoff sizing plots clean layout

all: build test

# nothing here compiles; the build reads every sizing table back
build: layout
	$(PYTHON) sizing/gmid.py --check

# always redrawn, as the layout fault's build in signoff/ring.toml expects
layout:
	$(PYTHON) layout/ring.py

# the drawn ring, which every bench that simulates the ring extracts
$(RING_GDS): layout/ring.py
	$(PYTHON) layout/ring.py $@

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

test:
	$(PYTHON) -m pytest -q tests

# one bench at one corner, for example: make bench BENCH=divider CORNER=ss_125C_1v71
bench: $(RING_GDS)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

loop: $(RING_GDS)
	signoff sim $(CONFIG) loop --corner $(CORNER)

# the whole transistor loop at the slow corner, with the ring as extracted (65 minutes for
# the loop itself in the signoff sim run after commit ef4a8c1)
loop-slow: $(RING_GDS)
	signoff sim $(CONFIG) loop --corner ss_125C_1v71 --out build/loop_slow

ring: $(RING_GDS)
	signoff sim $(CONFIG) ring --corner $(CORNER)

# the ring bench, then again with every settling time and window twice as long; each row must agree within 5 %
ring-settle: $(RING_GDS)
	signoff sim $(CONFIG) ring --corner $(CORNER) --out build/ring_settle/$(CORNER)_x1
	RING_TIME_SCALE=2 signoff sim $(CONFIG) ring --corner $(CORNER) --out build/ring_settle/$(CORNER)_x2
	$(PYTHON) benches/ring_agreement.py build/ring_settle/$(CORNER)_x1 build/ring_settle/$(CORNER)_x2

model: $(RING_GDS)
	signoff sim $(CONFIG) model --corner $(CORNER)

logic:
	signoff sim $(CONFIG) logic

# the controller through the stock OpenROAD flow, timed at its slow and fast views
flow:
	signoff sim $(CONFIG) flow

# the aggressor bench at the three corners, outside CI (11 to 17 minutes a corner)
aggressor: $(RING_GDS)
	status=0; for corner in $(CORNERS); do signoff sim benches/aggressor_sweep.toml aggressor --corner $$corner --out build/aggressor/$$corner || status=1; done; exit $$status

signoff: $(RING_GDS)
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do signoff run $$config || exit 1; done

sizing:
	$(PYTHON) sizing/gmid.py

# the commit whose runs the plots are drawn from, named in their titles
RUN_COMMIT ?= $(shell git rev-parse --short HEAD)

plots:
	$(PYTHON) doc/plots.py --commit $(RUN_COMMIT)

clean:
	rm -rf build
