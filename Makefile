PYTHON ?= python3
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),$(PYTHON))
CONFIG := signoff/finsco.toml
CORNERS := ss_cold,ss_hot,ff_cold,ff_hot
ALL_CORNERS := tt,$(CORNERS)
JOBS ?= 4

.PHONY: deps tools typ corners table crossed layout merged extracted pex picture pytest test

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

tools:
	@for tool in ngspice signoff; do \
	  command -v $$tool >/dev/null || { echo "$$tool is not installed"; exit 1; }; \
	done

# the whole oscillator at tt, 1.0 V, 27 C, from enable to ready and
# through the code walk
typ: deps tools extracted
	signoff sim $(CONFIG) typ --corner tt --out build/typ
	@$(MAKE) --no-print-directory table RUN=build/typ/spec/typ/tt

# typ at the other four corners, the fixed-seed mismatch run of start-up
# and the ready threshold, repeated wakes at every corner, and pulling
corners: deps tools extracted
	signoff sim $(CONFIG) typ --corner $(CORNERS) -j $(JOBS) --out build/corners/typ
	@for corner in $$(echo $(CORNERS) | tr , ' '); do \
	  $(MAKE) --no-print-directory table RUN=build/corners/typ/spec/typ/$$corner; \
	done
	signoff sim $(CONFIG) startup -j $(JOBS) --out build/corners/mismatch
	signoff sim $(CONFIG) wake --corner $(ALL_CORNERS) -j $(JOBS) --out build/corners/wake
	signoff sim $(CONFIG) pulling --corner tt,ss_cold,ff_hot -j $(JOBS) --out build/corners/pulling

# each block's shortest bench where process, supply, temperature and
# passives cross in ways that the sign-off corners do not pair
CROSSED := ss_cold_high_supply,ff_hot_low_supply,ss_cold_low_passives,ff_hot_high_passives
crossed: deps tools extracted
	signoff sim benches/crossed.toml loopgain range startup stress datastep \
	  --corner $(CROSSED) -j $(JOBS) --out build/crossed

table:
	@echo "$(notdir $(RUN))"
	@grep -hE '^(t_ready_ns|f_code[0-9]+_ghz|swing_mv|idd_ma|driver_swing_pct) = ' \
	  $(RUN)/run.log $(RUN)/post.log | sed 's/^/  /'

# the drawn core, from its script, into build/gds
layout:
	$(LAYOUT_PYTHON) layout/finsco_core.py

# Magic's extraction of the drawn core with its parallel fingers merged,
# which the chip benches simulate
merged: layout tools
	signoff extract signoff/finsco_core.toml
	$(PYTHON) -m finsco.extraction build/extracted/finsco_core.spice build/extracted/finsco_core_merged.spice

# the merged extraction, and da against db and ga against gb on it, which
# fails over 1 %
extracted: merged
	$(PYTHON) -m finsco.symmetry build/extracted/finsco_core_merged.spice

# the core's own sign-off (drc, lvs, extraction and its row), then the
# whole oscillator on the extracted core
pex: extracted
	signoff run signoff/finsco_core.toml
	signoff run $(CONFIG)

# the committed picture of the drawn core
picture: layout
	$(LAYOUT_PYTHON) layout/finsco_core_png.py

pytest: deps
	$(PYTHON) -m pytest -q tests

test: pytest tools extracted
	@status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# MODEL AND DATASHEET
# make model reruns the model commands on the corner headers and netlists
# of the sign-off run in $(BUILD) and adds the runs that the datasheet sets
# beside them. make datasheet reads both.
BUILD ?= build
MODEL ?= build/model
MODEL_JOBS ?= 2
DOC ?= doc
README ?= README.md
.PHONY: model datasheet

model: deps tools extracted
	$(PYTHON) -m finsco.model --signoff $(BUILD)/signoff/finsco --out $(MODEL) --jobs $(MODEL_JOBS) $(PARTS)

datasheet: deps
	$(PYTHON) -m finsco.datasheet --build $(BUILD) --model $(MODEL) --doc $(DOC) $(if $(README),--readme $(README))
