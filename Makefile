PYTHON ?= python3
CONFIG := signoff/finsco.toml
BENCHES := startup typ loopgain stress range datastep pushing
CORNERS := tt ss_cold ss_hot ff_cold ff_hot

.PHONY: deps tools typ corners pytest test

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

tools:
	@for tool in ngspice signoff; do \
	  command -v $$tool >/dev/null || { echo "$$tool is not installed"; exit 1; }; \
	done

# the whole oscillator at tt, 1.0 V, 27 C, from enable to ready and
# through the code walk
typ: deps tools
	signoff sim $(CONFIG) typ --corner tt
	@grep -E '^(t_ready|f_code|swing_mv|idd_ma|driver_swing_pct|vgs_on_min_v)' \
	  build/signoff/finsco.sim.typ/spec/typ/tt/run.log

# every bench at every corner, for reading while designing; sign-off is
# make test
corners: deps tools
	@for corner in $(CORNERS); do \
	  for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	  done; \
	done

pytest: deps
	$(PYTHON) -m pytest -q tests

test: pytest tools
	@status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status
