# islcountclock: tests, signoff and the benches run by hand

CONFIG := signoff/islcountclock.toml
PYTHON ?= python3
CORNER ?= tt
RUNS ?= build/runs
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

.PHONY: setup typical test pytest signoff lock ring-alone divider-alone

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# whole circuit at one corner: frequency and duty at the top of the control range, then power at 1.0 GHz
typical:
	signoff sim $(CONFIG) function --corner $(CORNER)
	signoff sim $(CONFIG) power --corner tt

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

lock:
	rsync -rl --exclude pending ../shared/lock/ .

# block benches outside CI, each in its own run folder; the corner is set in the deck
ring-alone: benches/ring_alone.sp
divider-alone: benches/divider_alone.sp
ring-alone divider-alone:
	mkdir -p $(RUNS)/$@
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(RUNS)/$@/
	cd $(RUNS)/$@ && ngspice -b $(CURDIR)/$< > run.log 2>&1; status=$$?; cat run.log; exit $$status
