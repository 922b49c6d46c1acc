PDK := ihp-sg13g2
export PDK
PYTHON ?= python3
SPEC := specs/stim_channel.toml
OUT := build/stim_channel
DEPS := build/.deps

.PHONY: all size render layout test pytest signoff pending clean

all: layout

$(DEPS): pyproject.toml
	$(PYTHON) -m pip install -q --no-cache-dir -e '.[test]'
	@mkdir -p build && touch $@

size: $(OUT)/sizes.json
$(OUT)/sizes.json: $(DEPS) $(SPEC) kolpak/spec.py kolpak/stimulator.py kolpak/corners.py kolpak/batch.py templates/probes/sink_probe.sp.j2
	$(PYTHON) -m kolpak size $(SPEC)

render: $(OUT)/stim_sink.spice
$(OUT)/stim_sink.spice: $(OUT)/sizes.json kolpak/render.py $(wildcard templates/*.j2 templates/benches/*.j2)
	$(PYTHON) -m kolpak render $(SPEC)

layout: $(OUT)/stim_sink.gds
$(OUT)/stim_sink.gds: $(OUT)/stim_sink.spice $(wildcard kolpak/layout/*.py templates/layout/*.j2)
	$(PYTHON) -m kolpak layout $(SPEC)

pending:
	@echo "open items (signoff/pending):"
	@grep -vE '^\s*(#|$$)' signoff/pending

pytest: all
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/stim_channel.toml

test: pending pytest signoff

clean:
	rm -rf build
