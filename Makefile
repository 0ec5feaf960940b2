# parcel-csa: charge-sensitive readout channel on SKY130.
# `signoff` (on PATH) supplies the kit's models, corners and mismatch, runs the
# benches and judges the rows. Only a last line SIGNOFF PASS is signed off.

CONFIG   := signoff/parcel.toml
CORE     := signoff/preamp_core.toml
SIGNOFF  ?= signoff
PYTHON   ?= python3
VDD      ?= 1.62
CORNERS  := tt ss_cold ss_hot ff_cold ff_hot
BENCHES  := gain linearity noise loop shaper_loop testpulse power startup powerup filters rftemp baseline headroom modechange openpins
DEPS     := build/.deps
GDS      := build/layout/preamp_core.gds
MERGED   := build/extracted/preamp_core_merged.spice
ROUTED   := build/flow/test_ctrl.spice
MODEL    := build/model/spec/model
RUN      ?= build/signoff/parcel

.PHONY: typical corners trimsweep mc layout extract layout-png model enc-sweep logic flow curves plots datasheet \
        test own-checks probe-check replica-check wiring-check script-check model-check deps clean help

help:
	@echo "make typical       whole channel, 30 fC hit, tt, 27 C, 1.8 V: figures and doc/typical.png"
	@echo "make corners       every bench at tt, ss and ff, 1.62 to 1.98 V, -40 to 85 C"
	@echo "make mc VDD=1.62   fixed-seed mismatch (40 samples) at the slow corners"
	@echo "make trimsweep     peaking, gain and levels at every trim code, tt"
	@echo "make layout        draw the preamplifier core, then its DRC, LVS, extraction and phase margin"
	@echo "make layout-png    doc/preamp_core_layout.png from the drawn core"
	@echo "make model         fit the noise model at every corner and compare it with the transistors"
	@echo "make enc-sweep     ENC against peaking time and detector capacitance from the model: doc/enc_sweep.*"
	@echo "make logic         the self-checking Icarus bench of rtl/test_ctrl.sv"
	@echo "make flow          test_ctrl through the stock OpenROAD flow; its routed netlist into cells/"
	@echo "make curves        the datasheet's curves at tt, simulated afresh"
	@echo "make datasheet     doc/datasheet.md, its plots and README's table, from the last make test"
	@echo "make test          the bench and model checks, then the whole sign-off run of both configurations"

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

trimsweep: $(DEPS) $(MERGED)
	$(SIGNOFF) sim $(CONFIG) trimsweep --corner tt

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

# the fixed-bias bench channel against the product's wiring
wiring-check:
	@$(PYTHON) scripts/check_wiring.py

# the project's own measurement scripts on cases with known answers
script-check:
	@$(PYTHON) tests/check_scripts.py

# the model's code against closed forms and on broken bench outputs
model-check: $(DEPS)
	@$(PYTHON) tests/check_model.py

own-checks: probe-check replica-check wiring-check script-check model-check

# The flow builds the routed netlist that the channel's [[rebuilt]] entry
# compares with cells/, beside the core's run. Both configurations run even
# when the first fails; each log ends on its verdict.
test: $(DEPS) own-checks $(MERGED)
	@bash flow/run.sh > build/flow.log 2>&1 & flow=$$!; \
	$(SIGNOFF) run $(CORE) > build/signoff-core.log 2>&1; core=$$?; cat build/signoff-core.log; \
	wait $$flow; routed=$$?; cat build/flow.log; \
	$(SIGNOFF) run $(CONFIG) > build/signoff-parcel.log 2>&1; parcel=$$?; cat build/signoff-parcel.log; \
	test $$core -eq 0 && test $$routed -eq 0 && test $$parcel -eq 0

clean:
	rm -rf build


# NOISE MODEL
# the model's bench at every corner, then its table against the transistors
$(MODEL)/tt/model.json: $(DEPS) $(MERGED)
	$(SIGNOFF) sim $(CONFIG) model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 5 --out build/model
model:
	@rm -f $(MODEL)/tt/model.json
	@$(MAKE) --no-print-directory $(MODEL)/tt/model.json
	@$(PYTHON) model/report.py $(MODEL)

enc-sweep: $(MODEL)/tt/model.json
	$(PYTHON) model/sweep.py $(MODEL) doc/enc_sweep.csv doc/enc_sweep.png

# TEST LOGIC
# the self-checking bench of rtl/test_ctrl.sv in Icarus
logic:
	@bash rtl/run_bench.sh

# the stock OpenROAD flow on sky130hd with its report, then the routed
# netlist into cells/ for the channel's benches
flow:
	bash flow/run.sh
	cp $(ROUTED) cells/test_ctrl.spice

# DATASHEET
# pulses, loop gain, and gm and crossover against temperature with the
# constant-gm reference and with a fixed bias current, all at tt
CURVES := build/curves/datasheet

curves: $(DEPS) $(MERGED)
	$(SIGNOFF) sim $(CONFIG) curve_pulses curve_loop curve_temp curve_temp_fixed --corner tt -j 3 --out $(CURVES)
	$(MAKE) --no-print-directory plots RUN=$(CURVES)

plots:
	$(PYTHON) scripts/plot_pulses.py $(RUN)/spec/curve_pulses/tt/pulse_3fc.txt \
	  $(RUN)/spec/curve_pulses/tt/pulse_30fc.txt $(RUN)/spec/curve_pulses/tt/pulse_120fc.txt doc/pulses.png
	$(PYTHON) scripts/plot_loop.py $(RUN)/spec/curve_loop/tt/loop_10p.txt \
	  $(RUN)/spec/curve_loop/tt/loop_250p.txt doc/loop_gain.png
	$(PYTHON) scripts/plot_gm_temperature.py $(RUN)/spec/curve_temp/tt/temp_sweep.txt \
	  $(RUN)/spec/curve_temp_fixed/tt/temp_sweep.txt doc/gm_temperature.png

# everything from the sign-off run of make test (run first where it is missing)
datasheet: $(DEPS)
	@test -f $(RUN)/spec/values.csv || $(MAKE) --no-print-directory test
	$(MAKE) --no-print-directory plots
	$(PYTHON) model/sweep.py $(RUN)/spec/model doc/enc_sweep.csv doc/enc_sweep.png
	$(PYTHON) scripts/datasheet.py $(RUN) doc/datasheet.md README.md
