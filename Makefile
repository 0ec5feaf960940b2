# parcel-csa: charge-sensitive readout channel on SKY130.
# The circuits are hand-written ngspice netlists (cells/), the benches plain
# ngspice decks (benches/); `signoff` (a tool this project needs, on PATH)
# supplies the kit's models, corners and mismatch, runs the benches and judges
# the rows. Only a last line SIGNOFF PASS is signed off.

CONFIG   := signoff/parcel.toml
SIGNOFF  ?= signoff
PYTHON   ?= python3
VDD      ?= 1.62
CORNERS  := tt ss_cold ss_hot ff_cold ff_hot
# Benches that every corner runs (mc has its own target).
BENCHES  := gain linearity noise loop testpulse power startup baseline headroom modechange
DEPS     := build/.deps

.PHONY: typical corners mc test own-checks probe-check replica-check deps clean help

help:
	@echo "make typical   whole channel, 30 fC hit, tt, 27 C, 1.8 V: figures and docs/typical.png"
	@echo "make corners   every bench at tt, ss and ff, 1.62 to 1.98 V, -40 to 85 C"
	@echo "make mc VDD=1.62   fixed-seed mismatch (40 samples) at the slow corners"
	@echo "make test      the bench checks (loop probe, noise replicas), then the whole sign-off run"

# numpy, scipy and matplotlib for the scripts, by pip, once per machine.
$(DEPS):
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib
	@touch $@
deps: $(DEPS)

typical: $(DEPS)
	$(SIGNOFF) sim $(CONFIG) gain --corner tt
	$(PYTHON) scripts/plot_typical.py build/signoff/parcel.sim.gain/spec/gain/tt/typical_wave.txt docs/typical.png

corners: $(DEPS)
	@for b in $(BENCHES); do for c in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) $$b --corner $$c || exit 1; done; done

mc: $(DEPS)
	$(SIGNOFF) sim $(CONFIG) mc --corner ss_cold --samples 40 --at vdd=$(VDD)
	$(SIGNOFF) sim $(CONFIG) mc --corner ss_hot --samples 40 --at vdd=$(VDD)

# The loop-gain probe's formula against a loop known in closed form.
probe-check:
	@mkdir -p build
	@cd tests && ngspice -b loop_probe.sp > ../build/loop_probe.log 2>&1
	@$(PYTHON) scripts/check_probe.py build/loop_probe.log

# The noise bench's res_xhigh_po replicas against the cells (F15).
replica-check:
	@$(PYTHON) scripts/check_replicas.py

own-checks: probe-check replica-check

test: $(DEPS) own-checks
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
