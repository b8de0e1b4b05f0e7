# ==============================================================================
# rules.mk : recorded sweeps and the datasheet's curves
# ==============================================================================

CURVES_OUT    := build/curves
CURVES_JOBS   ?= 2
CURVE_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
PORT_CORNERS  := tt,ss_cold,ff_hot
TWOTONE_DBM   := -40,-35,-30,-25,-20,-15,-10,-5,0
TWOTONE_FIT   := -20
GAIN_CODES    := 0,2,4,6,8,10,12,14,16,18,20,22,24,26,28,30,31

.PHONY: twotone gain-code curves curves-python

curves-python:
	@$(PYTHON) -c 'import matplotlib' 2> /dev/null || $(PYTHON) -m pip install -q matplotlib

# ------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------
# Each page is written whatever the runs gave, misses included, and fails only
# where a point is missing or disagrees with its bench. The code sweep exits 1
# by design, because function_typical's window holds at code 16 alone, so only
# the calibrated run's status is passed on.

twotone: all curves-python
	@command="$(SIGNOFF) sim -j $(CURVES_JOBS) signoff/mixer.toml twotone --corner tt --at rf_dbm=$(TWOTONE_DBM) --out $(CURVES_OUT)/twotone"; \
	echo "$$command"; $$command; status=$$?; \
	$(PYTHON) curves/plots.py --command "$$command" --status $$status \
	    twotone $(CURVES_OUT)/twotone --levels=$(TWOTONE_DBM) --fit-to-dbm=$(TWOTONE_FIT) || exit 1; \
	exit $$status

gain-code: all curves-python
	@sweep="$(SIGNOFF) sim -j $(CURVES_JOBS) signoff/mixer.toml pins --corner $(CURVE_CORNERS) --at code=$(GAIN_CODES) --out $(CURVES_OUT)/gain-code"; \
	calibrated="$(SIGNOFF) sim -j $(CURVES_JOBS) signoff/mixer.toml gain --corner $(CURVE_CORNERS) --samples 0 --out $(CURVES_OUT)/calibrated"; \
	echo "$$sweep"; $$sweep; sweep_status=$$?; \
	echo "$$calibrated"; $$calibrated; status=$$?; \
	$(PYTHON) curves/plots.py --command "$$sweep" --status $$sweep_status --command "$$calibrated" --status $$status \
	    gain-code $(CURVES_OUT)/gain-code $(CURVES_OUT)/calibrated --codes=$(GAIN_CODES) || exit 1; \
	exit $$status

# ------------------------------------------------------------------------------
# Curves at tt
# ------------------------------------------------------------------------------
# The port sweep adds the return loss at ss_cold and ff_hot to its tt figures.

curves: all curves-python
	@benches="$(SIGNOFF) sim -j $(CURVES_JOBS) signoff/mixer.toml compression wake --corner tt --out $(CURVES_OUT)/tt"; \
	trace="$(SIGNOFF) sim curves/mixer_curves.toml calibration_trace --corner tt --out $(CURVES_OUT)/trace"; \
	ports="$(SIGNOFF) sim -j $(CURVES_JOBS) curves/mixer_curves.toml port_sweep --corner $(PORT_CORNERS) --out $(CURVES_OUT)/ports"; \
	echo "$$benches"; $$benches; status=$$?; \
	echo "$$trace"; $$trace; trace_status=$$?; \
	echo "$$ports"; $$ports; ports_status=$$?; \
	$(PYTHON) curves/plots.py --command "$$benches" --status $$status --command "$$trace" --status $$trace_status \
	    --command "$$ports" --status $$ports_status \
	    curves $(CURVES_OUT)/tt $(CURVES_OUT)/trace $(CURVES_OUT)/ports || exit 1; \
	[ $$status = 0 ] && [ $$trace_status = 0 ] && [ $$ports_status = 0 ]
