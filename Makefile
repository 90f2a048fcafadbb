# islcountclock: tests, signoff and the benches run by hand

CONFIG := signoff/islcountclock.toml
CORNER ?= tt
RUNS ?= build/runs
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

# Every Python of the project, signoff's posts and command benches included, runs in
# build/venv, so that a system python3 that refuses pip installs still serves.
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: cosim jitter setup typical test pytest layout signoff lock plots ring-alone divider-alone duty-split nominal-copies rails-dc rails-wake rails-mismatch crossings crossings-duty wake-vmid duty-band

setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# whole circuit at one corner: frequency and duty at the top of the control range, then power at 1.0 GHz
typical: setup layout
	signoff sim $(CONFIG) function --corner $(CORNER)
	signoff sim $(CONFIG) power --corner tt

test: setup pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

# the drawn core, written to build/gds before any run that simulates it
layout: setup
	$(PYTHON) layout/core.py

# the self-test counter for the selftest deck's d_cosim
COSIM := build/cosim/selftest_cosim.vvp
cosim: $(COSIM)
$(COSIM): rtl/selftest.sv benches/selftest_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# The three configurations run whole and side by side, each into its own log, so that the
# counter-in-the-loop run starts at once; the logs are printed in turn so that each ends on
# its own verdict.
CONFIGS := islcountclock selftest core
signoff: layout cosim
	mkdir -p build/logs
	status=0; \
	signoff run signoff/selftest.toml -j 1 > build/logs/selftest.log 2>&1 & selftest=$$!; \
	signoff run signoff/core.toml -j 1 > build/logs/core.log 2>&1 & core=$$!; \
	signoff run signoff/islcountclock.toml -j 8 > build/logs/islcountclock.log 2>&1 || status=1; \
	wait $$selftest || status=1; \
	wait $$core || status=1; \
	for config in $(CONFIGS); do cat build/logs/$$config.log; done; exit $$status

# block benches at the crossings of the ranges, outside CI; figures go to doc/crossings.rst
crossings: layout
	signoff sim benches/crossings.toml stability startup core_ring core_divider -j 4 --out build/crossings

# the duty bench's 20 samples at sf, 85 C, 1.08 V, where the restorer's duty leans (about an hour on 2 cores)
crossings-duty: layout
	signoff sim benches/crossings.toml duty --corner sf_hot -j 2 --out build/crossings-duty

# the duty over the band at ss_cold on a further draw of 60 samples (seed 1, not the duty rows'
# draw): each sample read settled at the controls that give 1.0 and 0.5 GHz (about 15 minutes
# on 6 cores); its rows, duty_band_low and duty_band_high, are in benches/duty.toml
duty-band: layout
	signoff sim benches/duty.toml duty_band --corner ss_cold --seed 1 -j 6 --out build/duty-band

# the wake deck with decoupling on VMID behind the bench's 1 kohm: 50 pF at every corner, then
# 330 pF at ss_cold, which misses the wake row (about 25 minutes on 4 cores)
wake-vmid: layout
	signoff sim benches/vmid.toml wake_vmid --at vmidbypass=50p -j 4 --out build/wake-vmid
	signoff sim benches/vmid.toml wake_vmid --corner ss_cold --at vmidbypass=330p -j 1 --out build/wake-vmid-330p

# period-jitter estimate from .noise at tt, printed for the datasheet
jitter: setup
	$(PYTHON) -m benches.jitter

lock:
	rsync -rl --exclude pending ../shared/lock/ .

plots: layout
	$(PYTHON) doc/plot_layout.py
	$(PYTHON) doc/plot_results.py

# block benches outside CI, each in its own run folder; the corner is set in the deck
ring-alone: benches/ring_alone.sp
divider-alone: benches/divider_alone.sp
duty-split: benches/duty_split.sp
rails-dc: benches/rails_dc.sp
rails-wake: benches/rails_wake.sp
rails-mismatch: benches/rails_mismatch.sp
# the duty split also needs copies of the ring and the restorer without mismatch
duty-split: nominal-copies
nominal-copies: setup
	mkdir -p $(RUNS)/duty-split
	$(PYTHON) benches/nominal_copies.py $(RUNS)/duty-split/nominal.spice

ring-alone divider-alone duty-split rails-dc rails-wake rails-mismatch:
	mkdir -p $(RUNS)/$@
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(RUNS)/$@/
	cd $(RUNS)/$@ && ngspice -b $(CURDIR)/$< > run.log 2>&1; status=$$?; cat run.log; exit $$status
