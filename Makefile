PDK := ihp-sg13g2
export PDK
PYTHON ?= python3
SPEC := specs/stim_channel.toml
OUT := build/stim_channel
DEPS := build/.deps
EXTRACTED := build/extracted/stim_sink.spice

.PHONY: all size render layout coupled predict test pytest signoff pending clean

all: layout coupled predict

$(DEPS): pyproject.toml
	$(PYTHON) -m pip install -q --no-cache-dir -e '.[test]'
	@mkdir -p build && touch $@

size: $(OUT)/sizes.json
$(OUT)/sizes.json: $(DEPS) $(SPEC) $(wildcard kolpak/*.py) $(wildcard templates/*.j2 templates/probes/*.j2)
	$(PYTHON) -m kolpak size $(SPEC)

render: $(OUT)/stim_channel.spice
$(OUT)/stim_channel.spice: $(OUT)/sizes.json $(wildcard templates/*.j2 templates/benches/*.j2)
	$(PYTHON) -m kolpak render $(SPEC)

layout: $(OUT)/stim_sink.gds
$(OUT)/stim_sink.gds: $(OUT)/stim_channel.spice $(wildcard kolpak/layout/*.py templates/layout/*.j2)
	$(PYTHON) -m kolpak layout $(SPEC)

# benches of two channels and of the isolation carry the sink's extracted coupling to the substrate
$(EXTRACTED): $(OUT)/stim_sink.gds
	signoff extract signoff/stim_channel.toml stim_sink

coupled: $(OUT)/benches/coupled.stamp
$(OUT)/benches/coupled.stamp: $(EXTRACTED) $(OUT)/stim_channel.spice
	$(PYTHON) -m kolpak render $(SPEC) --extracted $(EXTRACTED)
	@touch $@

predict: $(OUT)/predictions.json
$(OUT)/predictions.json: $(OUT)/stim_channel.spice $(EXTRACTED)
	$(PYTHON) -m kolpak predict $(SPEC) --extracted $(EXTRACTED)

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
