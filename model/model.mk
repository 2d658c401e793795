# Model records, outside CI: the real-number model alone, in Verilator, with
# the figures of the model bench's run at tt (build/signoff/model_tt).
#
#   make model-records   alias band, SNDR against level, long spectrum, then
#                        doc/model-records.md and the two plots
#   make model-tt        the model bench at tt, which the records read
#   make model-plots     doc/plots/alias_band.png and doc/plots/spectrum.png

MODEL_RECORDS := python3 scripts/model_records.py
MODEL_OUT     := build/model_records
MODEL_FIGURES := build/signoff/model_tt
MODEL_CONFIG  := signoff/digsieve.toml

.PHONY: model-tt model-alias-band model-sndr-level model-spectrum model-doc model-plots model-records

model-tt:
	signoff sim $(MODEL_CONFIG) model --corner tt --out $(MODEL_FIGURES)

# Build the model once for the three records; Verilator's own compiler
# flags, never -march=native.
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

model-doc:
	$(MODEL_RECORDS) doc

# Installs its own plotting package.
model-plots:
	python3 -m pip install --quiet matplotlib
	$(MODEL_RECORDS) plots

model-records: model-alias-band model-sndr-level model-spectrum
	$(MODEL_RECORDS) doc
	python3 -m pip install --quiet matplotlib
	$(MODEL_RECORDS) plots
