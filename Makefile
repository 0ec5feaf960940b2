# parcel-csa: charge-sensitive readout channel on SKY130.
# `signoff` (on PATH) supplies the kit's models, corners and mismatch, runs the
# benches and judges the rows. Only a last line SIGNOFF PASS is signed off.

CONFIG   := signoff/parcel.toml
CORE     := signoff/preamp_core.toml
SIGNOFF  ?= signoff
PYTHON   ?= python3
VDD      ?= 1.62
CORNERS  := tt ss_cold ss_hot ff_cold ff_hot
BENCHES  := gain linearity noise loop shaper_loop testpulse power startup powerup filters rftemp baseline headroom modechange
DEPS     := build/.deps
GDS      := build/layout/preamp_core.gds
MERGED   := build/extracted/preamp_core_merged.spice

.PHONY: typical corners mc layout extract layout-png test own-checks probe-check replica-check script-check deps clean help

help:
	@echo "make typical       whole channel, 30 fC hit, tt, 27 C, 1.8 V: figures and doc/typical.png"
	@echo "make corners       every bench at tt, ss and ff, 1.62 to 1.98 V, -40 to 85 C"
	@echo "make mc VDD=1.62   fixed-seed mismatch (40 samples) at the slow corners"
	@echo "make layout        draw the preamplifier core, then its DRC, LVS, extraction and phase margin"
	@echo "make test          the bench checks, then the whole sign-off run of both configurations"

# PYTHON PACKAGES
$(DEPS):
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib klayout
	@touch $@
deps: $(DEPS)

# CHANNEL
typical: $(DEPS) $(MERGED)
	$(SIGNOFF) sim $(CONFIG) gain --corner tt
	$(PYTHON) scripts/plot_typical.py build/signoff/parcel.sim.gain/spec/gain/tt/typical_wave.txt doc/typical.png

corners: $(DEPS) $(MERGED)
	@for b in $(BENCHES); do for c in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) $$b --corner $$c || exit 1; done; done

mc: $(DEPS) $(MERGED)
	$(SIGNOFF) sim $(CONFIG) mc --corner ss_cold --samples 40 --at vdd=$(VDD)
	$(SIGNOFF) sim $(CONFIG) mc --corner ss_hot --samples 40 --at vdd=$(VDD)

# DRAWN CORE
$(GDS): layout/preamp_core.py $(DEPS)
	$(PYTHON) layout/preamp_core.py $@

layout: $(GDS)
	$(SIGNOFF) run $(CORE)

# Magic's extraction, then its parallel fingers merged for the channel's benches
$(MERGED): $(GDS) scripts/merge_fingers.py
	$(SIGNOFF) extract $(CORE) preamp_core
	$(PYTHON) scripts/merge_fingers.py build/extracted/preamp_core.spice $@
extract: $(MERGED)

layout-png: $(GDS)
	$(PYTHON) layout/plot_layout.py $(GDS) doc/preamp_core_layout.png

# BENCH CHECKS
# the loop-gain probe against a loop known in closed form
probe-check:
	@mkdir -p build
	@cd tests && ngspice -b loop_probe.sp > ../build/loop_probe.log 2>&1
	@$(PYTHON) scripts/check_probe.py build/loop_probe.log

# the noise bench's res_xhigh_po replicas against the cells
replica-check:
	@$(PYTHON) scripts/check_replicas.py

# the project's own measurement scripts on cases with known answers
script-check:
	@$(PYTHON) tests/check_scripts.py

own-checks: probe-check replica-check script-check

# both configurations run even when the first fails; each log ends on its verdict
test: $(DEPS) own-checks $(MERGED)
	@$(SIGNOFF) run $(CORE) > build/signoff-core.log 2>&1; core=$$?; cat build/signoff-core.log; \
	$(SIGNOFF) run $(CONFIG) > build/signoff-parcel.log 2>&1; parcel=$$?; cat build/signoff-parcel.log; \
	test $$core -eq 0 && test $$parcel -eq 0

clean:
	rm -rf build
