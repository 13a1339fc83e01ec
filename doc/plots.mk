PYTHON ?= python3

# DATASHEET PLOTS
# RUN is what `signoff run signoff/crosstap.toml` leaves, SIM is where `signoff sim` leaves the
# trim_table runs. PARAMS and SAMPLES serve trial runs with fewer model samples.
RUN ?= build/signoff/crosstap
SIM ?= build/signoff
PARAMS ?= $(RUN)/spec/model/slow_sample_1/model.params
SAMPLES ?= 40
PLOTS_OUT ?= doc

.PHONY: datasheet-plots

datasheet-plots:
	$(MAKE) -f Makefile model
	$(PYTHON) -m crosstap.plots datasheet --run $(RUN) --sim $(SIM) --params $(PARAMS) --samples $(SAMPLES) --out $(PLOTS_OUT) --commit $(COMMIT)

# Every signoff sim empties its folder first, so the three corners run in one call.
.PHONY: trim-table

trim-table:
	signoff sim signoff/crosstap.toml trim_table --corner tt,slow,fast -j 2 --out $(SIM)/crosstap.sim.trim_table
