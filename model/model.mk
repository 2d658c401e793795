# Model records, outside CI: the real-number model alone, in Verilator, with
# the figures of the model bench's run at tt (build/signoff/model_tt).
#
#   make model-records   alias band, SNDR against level, long spectrum, source
#                        resistance, unit mismatch, then doc/model-records.md
#                        and the plots
#   make model-tt        the model bench at tt, which the records read
#   make alias-1ohm      the alias bench at tt with 1 ohm a side, the datasheet
#                        curve's low transistor point
#   make model-source    the model's rejection from 1 to 100 ohm a side
#   make model-mismatch  the model's rejection over unit draws under both MIM
#                        models, about 5 min of CPU
#   make model-plots     doc/plots/alias_band.png, spectrum.png, alias_source.png

MODEL_RECORDS := python3 scripts/model_records.py
MODEL_OUT     := build/model_records
MODEL_FIGURES := build/signoff/model_tt
MODEL_CONFIG  := signoff/digsieve.toml

# The curve's two transistor points: the alias bench at 1 ohm a side, and at
# the bench's own 100 ohm in the last `signoff run` (CI's figure).
ALIAS_LOW     := build/signoff/alias_1ohm
ALIAS_HIGH    ?= build/signoff/digsieve
ALIAS_POINTS   = --low $(ALIAS_LOW) --high $(ALIAS_HIGH)

.PHONY: model-tt alias-1ohm model-alias-band model-sndr-level model-spectrum model-source model-mismatch model-doc model-plots model-records

model-tt:
	signoff sim $(MODEL_CONFIG) model --corner tt --out $(MODEL_FIGURES)

alias-1ohm: all
	signoff sim $(MODEL_CONFIG) alias --corner tt --samples 0 --at rsrc=1 --out $(ALIAS_LOW)

# Build the model once for the records; Verilator's own compiler flags,
# never -march=native.
MODEL_BIN := $(MODEL_OUT)/model_obj/Vmodel_tb

$(MODEL_BIN): model/model_tb.sv model/digsieve.sv rtl/clkgen.sv
	@mkdir -p $(MODEL_OUT)
	verilator --binary --timing -j 1 --top-module model_tb -Mdir $(MODEL_OUT)/model_obj $^ \
	    > $(MODEL_OUT)/verilator.log 2>&1 || { cat $(MODEL_OUT)/verilator.log; exit 1; }

model-alias-band: $(MODEL_BIN)
	$(MODEL_RECORDS) alias-band --figures $(MODEL_FIGURES)

model-sndr-level: $(MODEL_BIN)
	$(MODEL_RECORDS) sndr-level --figures $(MODEL_FIGURES)

model-spectrum: $(MODEL_BIN)
	$(MODEL_RECORDS) spectrum --figures $(MODEL_FIGURES)

model-source: $(MODEL_BIN)
	$(MODEL_RECORDS) source --figures $(MODEL_FIGURES) $(ALIAS_POINTS)

model-mismatch: $(MODEL_BIN)
	$(MODEL_RECORDS) mismatch --figures $(MODEL_FIGURES) $(ALIAS_POINTS)

model-doc:
	$(MODEL_RECORDS) doc

# Installs its own plotting package.
model-plots:
	python3 -m pip install --quiet matplotlib
	$(MODEL_RECORDS) plots

model-records: model-alias-band model-sndr-level model-spectrum model-source model-mismatch
	$(MODEL_RECORDS) doc
	python3 -m pip install --quiet matplotlib
	$(MODEL_RECORDS) plots
