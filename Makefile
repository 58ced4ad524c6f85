# =============================================================================
# Makefile  build, tests and sign-off of the WADIQ port
# =============================================================================

PYTHON_BASE ?= python3
VENV        := build/venv
PYTHON      := $(VENV)/bin/python
CONFIG      := signoff/wadiq.toml
CORNER      ?= tt_1p20V_25C
CORNERS     := tt_1p20V_25C,ss_1p14V_125C,ff_1p26V_m40C
PACKAGES    := numpy scipy matplotlib pytest

.PHONY: setup test channel lane ref_dac signoff check plots clean

# -----------------------------------------------------------------------------
# Set-up
# -----------------------------------------------------------------------------

setup: $(VENV)/.done

$(VENV)/.done:
	$(PYTHON_BASE) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet $(PACKAGES)
	touch $@

# -----------------------------------------------------------------------------
# Tests and benches
# -----------------------------------------------------------------------------

test: setup
	$(PYTHON) -m pytest -q tests
	$(PYTHON) -m wadiq.channel

channel: setup
	$(PYTHON) -m wadiq.channel --plots

lane: setup
	signoff sim $(CONFIG) lane --corner $(CORNER)

ref_dac: setup
	signoff sim $(CONFIG) ref_dac_dnl --corner $(CORNERS) --out build/signoff/ref_dac

# -----------------------------------------------------------------------------
# Sign-off
# -----------------------------------------------------------------------------

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: setup
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

check: test signoff

clean:
	rm -rf build
