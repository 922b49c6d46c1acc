PDK := ihp-sg13g2
export PDK
PYTHON ?= python3
SPEC := specs/stim_channel.toml
OUT := build/stim_channel
DEPS := build/.deps
EXTRACTED := build/extracted/stim_channel.spice

.PHONY: all size render layout guard-ring coupled predict test pytest signoff pending clean

all: layout coupled predict

$(DEPS): pyproject.toml
	$(PYTHON) -m pip install -q --no-cache-dir -e '.[test]'
	@mkdir -p build && touch $@

size: $(OUT)/sizes.json
$(OUT)/sizes.json: $(DEPS) $(SPEC) $(wildcard kolpak/*.py kolpak/sizing/*.py) $(wildcard templates/*.j2 templates/probes/*.j2)
	$(PYTHON) -m kolpak size $(SPEC)

render: $(OUT)/stim_channel.spice
$(OUT)/stim_channel.spice: $(OUT)/sizes.json $(wildcard kolpak/*.py templates/*.j2 templates/benches/*.j2)
	$(PYTHON) -m kolpak render $(SPEC)

# the channel's cells are built first, into the same folder
layout: $(OUT)/stim_channel.gds
$(OUT)/stim_channel.gds: $(OUT)/stim_channel.spice $(wildcard kolpak/layout/*.py)
	$(PYTHON) -m kolpak layout $(SPEC)

guard-ring: $(OUT)/stim_channel.gds
	$(PYTHON) -m kolpak.guard_ring $(OUT)/stim_channel.gds --cell stim_channel

# benches of two channels and of the isolation add the well junction that the channel's extraction lacks
$(EXTRACTED): $(OUT)/stim_channel.gds
	signoff extract signoff/stim_channel.toml stim_channel

coupled: $(OUT)/benches/coupled.stamp
$(OUT)/benches/coupled.stamp: $(EXTRACTED) $(OUT)/stim_channel.spice $(wildcard kolpak/*.py templates/benches/*.j2)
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

test: pending pytest guard-ring signoff

clean:
	rm -rf build
