# ==============================================================================
# rules.mk : calibration and gain at the crossings of the ranges
# ==============================================================================

CROSSINGS      := crossings/mixer_crossings.toml
CROSSINGS_JOBS ?= $(JOBS)

.PHONY: crossings

# The page is written whatever the verdict, then make exits with the run's
# status, so a miss at a crossing is recorded and still fails.
crossings: all
	@command="$(SIGNOFF) run -j $(CROSSINGS_JOBS) $(CROSSINGS)"; \
	echo "$$command"; $$command; status=$$?; \
	$(PYTHON) crossings/report.py build/signoff/mixer_crossings/report.json \
	    --config $(CROSSINGS) --command "$$command" -o doc/crossings.md || exit 1; \
	exit $$status
