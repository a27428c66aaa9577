# ----------------------------------------------------------------------
# Makefile   benches, tests and sign-off of pumice-quad
# ----------------------------------------------------------------------
PYTHON   ?= python3
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN    := switch_quad lo_driver if_amp if_reference
JOINED   := if_amp if_reference
CORNER   ?= tt
PDK_ROOT ?= /opt/pdk
KLAYOUT  := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: test pytest gds netlists rules signoff area typical bench triode-fit sizing plots layout-png crossings sweeps mismatch typical-iq iq-mismatch linearity clean

# ----------------------------------------------------------------------
# the test command of the README
# ----------------------------------------------------------------------
test: pytest gds rules signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The drawn cells, from the kit's PCells.
gds:
	$(KLAYOUT) -r layout/draw_cells.py -rd out=build/gds

# Magic's netlists of the amplifier and its reference, with the fingers of
# each device joined as the schematic has them, for the mixer benches.
netlists: gds
	@for cell in $(JOINED); do \
	    signoff extract signoff/$$cell.toml $$cell || exit 1; \
	    $(PYTHON) -m pumice_quad.fingers $$cell cells/$$cell.sp build/extracted/$$cell.spice \
	        build/netlists/$$cell.spice || exit 1; \
	done

# LU.b and the wide-line spacing rules, measured apart from the kit's deck.
# A missing GDS fails.
rules: gds
	$(PYTHON) -m pumice_quad.rules $(DRAWN:%=build/gds/%.gds)

# Every configuration runs whole, even after one fails, and the target
# fails if any did.
signoff: netlists
	@status=0; \
	for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# ----------------------------------------------------------------------
# while designing
# ----------------------------------------------------------------------
typical: netlists
	signoff sim signoff/mixer.toml mixer --corner tt --samples 0

bench: netlists
	signoff sim signoff/mixer.toml $(BENCH) --corner $(CORNER) --samples 0

# Refits the switch unit at tt, ss and ff and rewrites sizing/triode_fit.json.
triode-fit:
	$(PYTHON) -m pumice_quad.triode_fit --corners tt ss ff --work build/triode_fit --out sizing/triode_fit.json

sizing:
	$(PYTHON) -m pumice_quad.sizing
	$(PYTHON) -m pumice_quad.widths
	$(PYTHON) -m pumice_quad.budget --corner tt

# Each bench once at the five crossings of crossings/crossings.toml,
# outside CI. The record in doc/ is written even when a row is missed.
CROSSING_BENCHES := mixer wake sleep startup selfbias restart rest
CROSSING_CORNERS := ss_hot,ff_cold,ff_low,ss_bcs,ff_wcs
CROSSING_SIM     := signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 -j 6 --out build/crossings

crossings: netlists
	@mkdir -p build
	$(CROSSING_SIM) > build/crossings.log 2>&1; \
	status=$$?; \
	$(PYTHON) -m pumice_quad.crossings build/crossings.log build/crossings/spec doc/crossings.md \
	    "$(CROSSING_SIM)" $(CROSSING_BENCHES) || status=1; \
	exit $$status

# The model over the RF band, the LO amplitude and temperature, outside
# CI, with two points set against the transistors. The record in doc/ is
# written even when a run fails.
SWEEP_SIM   := signoff sim sweeps/sweeps.toml
SWEEP_TEMPS := tt_m40,tt_0,tt,tt_85,ss,ss_0,ss_27,ss_85,ff_m40,ff_0,ff_27,ff
SWEEP_STEPS := \
	"sweep --corner tt --samples 0 -j 5 --at lo_hz=2.5e9,2.52e9,2.54e9,2.56e9,2.5835e9 --out build/sweeps/band" \
	"sweep --corner tt,ss,ff --samples 0 -j 6 --at lo_amp=0.15,0.2,0.3,0.45,0.6 --out build/sweeps/lo_amp" \
	"sweep --corner $(SWEEP_TEMPS) --samples 0 -j 6 --out build/sweeps/temperature" \
	"mixer --corner tt_85 --samples 0 --out build/sweeps/check_temperature" \
	"mixer --corner tt --samples 0 --at lo_amp=0.15 --out build/sweeps/check_lo_amp"

sweeps: netlists
	@mkdir -p build; rm -f build/sweeps.log; status=0; \
	for step in $(SWEEP_STEPS); do \
	    echo "== $(SWEEP_SIM) $$step" >> build/sweeps.log; \
	    $(SWEEP_SIM) $$step >> build/sweeps.log 2>&1 || status=1; \
	done; \
	$(PYTHON) -m pumice_quad.sweeps build/sweeps doc/sweeps.md "make sweeps" || status=1; \
	exit $$status

# Lowest, mean, sigma and highest of the mixer bench's figures over the
# mismatch samples of the last sign-off run, at each corner.
mismatch:
	$(PYTHON) -m pumice_quad.mismatch build/signoff/mixer/spec mixer cg_db rf_if_db lo_if_db power_mw

# The plots of the datasheet, from the records of the last sign-off run and
# of make sweeps (needs matplotlib, which CI does not install).
plots: layout-png
	$(PYTHON) -m pumice_quad.plots build/signoff/mixer/spec build/sweeps doc

# Drawn boxes and the estimated area of both top cells.
area: gds
	$(PYTHON) -m pumice_quad.area --markdown

# The layout views of doc/, from the GDS of the last make gds.
layout-png:
	$(KLAYOUT) -r layout/plot_cells.py -rd gds=build/gds -rd doc=doc

clean:
	rm -rf build

# ----------------------------------------------------------------------
# I/Q pair
# ----------------------------------------------------------------------
typical-iq: netlists
	signoff sim signoff/mixer_iq.toml iq --corner tt --samples 0

# The 30-sample runs of the iq bench at tt, ss and ff, outside CI for CPU
# time. The record in doc/ is written even when a sample misses or fails.
IQ_MISMATCH_SIM := signoff sim mismatch/iq_mismatch.toml iq --samples 30 -j 7 --out build/iq_mismatch

iq-mismatch: netlists
	@mkdir -p build
	$(IQ_MISMATCH_SIM) > build/iq_mismatch.log 2>&1; \
	status=$$?; \
	$(PYTHON) -m pumice_quad.iq_mismatch build/iq_mismatch/spec doc/iq_mismatch.md "$(IQ_MISMATCH_SIM)" || status=1; \
	exit $$status

# ----------------------------------------------------------------------
# linearity
# ----------------------------------------------------------------------
# Compression and two-tone sweeps of the mixer and of both channels of the
# pair at tt, ss and ff, outside CI. The record in doc/ is written even
# when a run fails. signoff sim exits 1 whenever gain_compression misses
# at a swept level, so its status only goes to the log, and the record
# fails the target for every run that gave no figures.
LINEARITY_OUT   ?= build/linearity
COMPRESSION_DBM := -20,-18,-16,-14,-12,-10,-8,-6,-4
TWO_TONE_DBM    := -35,-30,-25,-20
LINEARITY_STEPS := \
	"linearity/linearity.toml compression --at rf_dbm=$(COMPRESSION_DBM) --out $(LINEARITY_OUT)/compression" \
	"linearity/linearity.toml two_tone --at rf_dbm=$(TWO_TONE_DBM) --out $(LINEARITY_OUT)/two_tone" \
	"linearity/linearity_iq.toml iq_compression --at rf_dbm=$(COMPRESSION_DBM) --out $(LINEARITY_OUT)/iq_compression" \
	"linearity/linearity_iq.toml iq_two_tone --at rf_dbm=$(TWO_TONE_DBM) --out $(LINEARITY_OUT)/iq_two_tone"

linearity: netlists
	@mkdir -p $(LINEARITY_OUT); rm -f $(LINEARITY_OUT).log; status=0; \
	for step in $(LINEARITY_STEPS); do \
	    echo "== signoff sim $$step --corner tt,ss,ff --samples 0 -j 3" >> $(LINEARITY_OUT).log; \
	    signoff sim $$step --corner tt,ss,ff --samples 0 -j 3 >> $(LINEARITY_OUT).log 2>&1 \
	        || echo "== signoff sim exited with $$?" >> $(LINEARITY_OUT).log; \
	done; \
	$(PYTHON) -m pumice_quad.linearity record $(LINEARITY_OUT) doc/linearity.md \
	    "$(COMPRESSION_DBM)" "$(TWO_TONE_DBM)" "make linearity" || status=1; \
	exit $$status
