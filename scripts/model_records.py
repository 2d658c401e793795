#!/usr/bin/env python3
"""Model records: alias band, SNDR against level, long spectrum, source resistance, unit mismatch."""
import argparse
import glob
import json
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
os.chdir(ROOT)

import alias_fit  # noqa: E402
import model  # noqa: E402

OUT = os.path.join(ROOT, "build", "model_records")
T = model.T
FS = 1 / T
BAND = model.BAND_HZ
BAND_POINTS = 33
BAND_PERIODS = 4096
LEVELS_DBFS = [-60, -50, -40, -30, -20, -12, -6, -3, -1]
SPECTRUM_PERIODS = 2 ** 18
SPECTRUM_CYCLES = 1323

# Source resistance a side, for the datasheet's curve
SOURCE_OHM = [1, 1.5, 2, 3, 5, 7, 10, 15, 20, 30, 50, 70, 100]

# Unit mismatch: fixed seeds 1 to MISMATCH_DRAWS under each MIM model
MISMATCH_DRAWS = 2500
UNIT_UM = 5.2
REJECTION_ROW_DB = 40.0
REJECTION_STRETCH_DB = 45.0
TAIL_SHARE = 0.001


def figures_from(folder):
    """The model's figures from a model bench run at tt, as its log prints them."""
    logs = glob.glob(os.path.join(folder, "spec", "model", "tt*", "command.log"))
    if len(logs) != 1:
        raise SystemExit("model_records: %d model bench logs under %s (run the model bench at tt)" % (len(logs), folder))
    text = open(logs[0]).read()
    found = re.findall(r"^model: figures (.*)$", text, re.M)
    if len(found) != 1:
        raise SystemExit("model_records: %s holds no figures line" % logs[0])
    options = {}
    for word in found[0].split():
        name, _, value = word.partition("=")
        options[name] = float(value)
    return options, logs[0]


def transistor_points(pattern):
    """alias_tr_db of every model bench run found, with its corner."""
    points = []
    for path in sorted(glob.glob(pattern)):
        text = open(path).read()
        value = re.findall(r"^alias_tr_db = (\S+)$", text, re.M)
        model_value = re.findall(r"^alias_db = (\S+)$", text, re.M)
        if len(value) != 1 or len(model_value) != 1:
            raise SystemExit("model_records: %s holds %d transistor and %d model alias figures"
                             % (path, len(value), len(model_value)))
        corner = path.split(os.sep)[-2]
        points.append(dict(corner=corner, alias_tr_db=float(value[0]), alias_db=float(model_value[0]),
                           log=os.path.relpath(path, ROOT)))
    return points


def ideal_rejection_db(freq):
    def gain(f):
        return abs(sum(c * complex(math.cos(2 * math.pi * f * k * T / 5), -math.sin(2 * math.pi * f * k * T / 5))
                       for k, c in enumerate(model.TAPS_IDEAL)))
    return 20 * math.log10(gain(0.0) / gain(freq))


def alias_point(folder):
    """rejection_db and the source resistance of the one alias run in a signoff run folder."""
    runs = sorted(glob.glob(os.path.join(folder, "spec", "alias", "tt*")))
    if len(runs) != 1:
        raise SystemExit("model_records: %d alias runs at tt under %s" % (len(runs), folder))
    try:
        post = open(os.path.join(runs[0], "post.log")).read()
        deck = open(os.path.join(runs[0], "run.sp")).read()
    except OSError as err:
        raise SystemExit("model_records: %s" % err)
    value = re.findall(r"^rejection_db = (\S+)$", post, re.M)
    source = re.findall(r"^\.param rsrc=(\S+)$", deck, re.M)
    if len(value) != 1 or not source:
        raise SystemExit("model_records: %s holds %d rejection figures and %d source lines"
                         % (runs[0], len(value), len(source)))
    try:
        point = dict(ohm=model.number(source[-1]), rejection_db=float(value[0]), run=os.path.relpath(runs[0], ROOT))
    except (ValueError, model.BenchError) as err:
        raise SystemExit("model_records: %s: %s" % (runs[0], err))
    if not math.isfinite(point["rejection_db"]) or point["ohm"] <= 0:
        raise SystemExit("model_records: %s: rejection %s dB at %g ohm" % (runs[0], value[0], point["ohm"]))
    return point


def quantile(values, share):
    """The value under which the given share of the draws falls, linear between ranks."""
    ordered = sorted(values)
    position = share * (len(ordered) - 1)
    low = int(math.floor(position))
    high = min(low + 1, len(ordered) - 1)
    return ordered[low] + (position - low) * (ordered[high] - ordered[low])


def mismatch_summary(values):
    """Mean, sigma, 0.1 % point and the shares under the row and the stretch of a set of rejections."""
    if len(values) < 1000:
        raise SystemExit("model_records: %d mismatch draws, at least 1000 are needed" % len(values))
    if any(not math.isfinite(v) for v in values):
        raise SystemExit("model_records: a mismatch draw is not a number")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    return dict(draws=len(values), mean_db=mean, sigma_db=sigma, tail_db=quantile(values, TAIL_SHARE),
                under_row=sum(v < REJECTION_ROW_DB for v in values) / len(values),
                under_stretch=sum(v < REJECTION_STRETCH_DB for v in values) / len(values))


def kit_value(path, pattern):
    try:
        found = re.findall(pattern, open(path).read())
    except OSError as err:
        raise SystemExit("model_records: %s" % err)
    if len(found) != 1:
        raise SystemExit("model_records: %s holds %d matches of %s" % (path, len(found), pattern))
    return found[0]


def kit_unit_sigmas(pdk_root, deck):
    """Relative sigma of one drawn unit under the kit's two MIM models, and the one that the deck simulates."""
    tech = os.path.join(pdk_root, "sky130A", "libs.tech")
    combined = os.path.join(tech, "combined", "continuous")

    # Read the combined models, which signoff's decks include
    block = kit_value(os.path.join(combined, "models_capacitors.spice"),
                      r"(?s)\.subckt\s+sky130_fd_pr__cap_mim_m3_1 .*?\.ends")
    if "sw_mm_cmim/sqrt(wc*lc*mult)" not in block.replace(" ", ""):
        raise SystemExit("model_records: the combined cap_mim_m3_1 carries no sw_mm_cmim / sqrt(wc lc) term")
    mm = float(kit_value(os.path.join(combined, "models_global.spice"), r"sw_mm_cmim = (\S+) ;"))
    dw = float(kit_value(os.path.join(combined, "parameters_cap_nom.spice"),
                         r"\.param sw_cap_mim_dw = \{(\S+)\+corner_factor")) * 1e6
    side = UNIT_UM + dw
    first = dict(name="combined", files="libs.tech/combined/continuous/models_capacitors.spice",
                 formula="sw_mm_cmim / sqrt(wc lc), sw_mm_cmim = %g, wc = w + %g um" % (mm, dw),
                 sigma=mm / side)

    # Read the other ngspice model
    other_path = os.path.join(pdk_root, "sky130A", "libs.ref", "sky130_fd_pr", "spice",
                              "sky130_fd_pr__cap_mim_m3_1.model.spice")
    percent = float(kit_value(other_path, r"MC_MM_SWITCH\*AGAUSS\(0,1\.0,1\)\*0\.01\*(\S+)\*\(carea \+ cperim\)/sqrt\(wc\*lc\*mf\)"))
    m3_dw = float(kit_value(os.path.join(tech, "ngspice", "sky130_fd_pr__model__r+c.model.spice"),
                            r"\+ m3_dw = (\S+)u\n"))
    tol = float(kit_value(os.path.join(tech, "ngspice", "r+c", "res_typical__cap_typical.spice"),
                          r"\+ tol_m3 = (\S+)\n"))
    side = UNIT_UM + m3_dw + tol
    second = dict(name="ngspice", files="libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice",
                  formula="%g %% x C / sqrt(wc lc mf), wc = w %+g um" % (percent, m3_dw + tol),
                  sigma=percent / 100 / side)

    # Find which of the two the signoff deck includes
    try:
        text = open(deck).read()
    except OSError as err:
        raise SystemExit("model_records: %s" % err)
    includes = re.findall(r"^\.include (\S*(?:models_capacitors|cap_mim\S*)\.spice)$", text, re.M)
    if len(includes) != 1 or not includes[0].endswith("combined/continuous/models_capacitors.spice"):
        raise SystemExit("model_records: %s includes %s, not the combined capacitor models alone" % (deck, includes))
    return [first, second], os.path.relpath(deck, ROOT)


def binary():
    os.makedirs(OUT, exist_ok=True)
    path = os.path.join(OUT, "model_obj", "Vmodel_tb")
    if not os.path.exists(path):
        raise SystemExit("model_records: %s is missing (make model-records builds it)" % path)
    return path


def save(name, data):
    with open(os.path.join(OUT, name + ".json"), "w") as f:
        json.dump(data, f, indent=1)


def load(name):
    path = os.path.join(OUT, name + ".json")
    if not os.path.exists(path):
        raise SystemExit("model_records: %s is missing (make model-records)" % path)
    return json.load(open(path))


def alias_band(options, source):
    exe = binary()
    off = dict(options, dac1_on=0)
    up = model.run_model(exe, OUT, "band_dc_p", model.MODEL_DC_PERIODS, dict(off, dc=model.TAPS_VDC))
    down = model.run_model(exe, OUT, "band_dc_n", model.MODEL_DC_PERIODS, dict(off, dc=-model.TAPS_VDC))
    in_band = model.dc_gain(up, down, model.TAPS_VDC)
    points = []
    offsets = [-BAND + 2 * BAND * i / (BAND_POINTS - 1) for i in range(BAND_POINTS)]
    offsets = sorted(set(o for o in offsets if abs(o) > 1e3) | {model.ALIAS_HZ - FS})
    for offset in offsets:
        freq = FS + offset
        records = model.run_model(exe, OUT, "band", BAND_PERIODS + 1, dict(off, amp1=0.4, freq1=freq))
        rejection = 20 * math.log10(in_band / model.period_gain(records, freq, 0.4))
        points.append(dict(freq=freq, model_db=rejection, ideal_db=ideal_rejection_db(freq)))
        print("model_records: %.4f MHz: model %.2f dB, ideal taps %.2f dB" % (freq / 1e6, rejection, points[-1]["ideal_db"]),
              flush=True)
    save("alias_band", dict(points=points, options=options, source=source, periods=BAND_PERIODS))


def tone_options(options, dbfs, cycles, periods):
    return dict(options, amp1=model.FULL_SCALE * 10 ** (dbfs / 20), freq1=cycles / (periods * T),
                amp2=model.FULL_SCALE * 10 ** (model.ALIAS_DBFS / 20), freq2=model.ALIAS_HZ)


def sndr_level(options, source):
    exe = binary()
    band_bin = int(BAND * model.SNDR_PERIODS * T)
    points = []
    for level in LEVELS_DBFS:
        records = model.run_model(exe, OUT, "level", model.SNDR_PERIODS,
                                  tone_options(options, level, model.SNDR_CYCLES, model.SNDR_PERIODS))
        value = model.sndr([2 * r[1] - 1 for r in records], model.SNDR_CYCLES, band_bin)
        points.append(dict(dbfs=level, sndr_db=value))
        print("model_records: %d dBFS: SNDR %.2f dB" % (level, value), flush=True)
    save("sndr_level", dict(points=points, options=options, source=source, periods=model.SNDR_PERIODS,
                            tone_hz=model.SNDR_CYCLES / (model.SNDR_PERIODS * T)))


def spectrum(options, source):
    exe = binary()
    n = SPECTRUM_PERIODS
    records = model.run_model(exe, OUT, "spectrum", n, tone_options(options, model.SNDR_DBFS, SPECTRUM_CYCLES, n))
    bits = [2 * r[1] - 1 for r in records]
    band_bin = int(BAND * n * T)
    value = model.sndr(bits, SPECTRUM_CYCLES, band_bin)
    print("model_records: %d periods: SNDR %.2f dB" % (n, value), flush=True)

    # Keep the PSD up to 2.5 band widths, dBFS per bin, the peak of every 4 bins
    window = [0.42 - 0.5 * math.cos(2 * math.pi * i / n) + 0.08 * math.cos(4 * math.pi * i / n) for i in range(n)]
    spectrum_bins = model.fft([b * w for b, w in zip(bits, window)])
    scale = (sum(window) / 2) ** 2
    last = int(2.5 * BAND * n * T)
    psd = [10 * math.log10(max(abs(spectrum_bins[i]) ** 2 / scale, 1e-30)) for i in range(last)]
    kept = [((i + 2) / (n * T), max(psd[i:i + 4])) for i in range(0, last - 4, 4)]
    save("spectrum", dict(sndr_db=value, periods=n, tone_hz=SPECTRUM_CYCLES / (n * T), points=kept,
                          options=options, source=source))


def ideal_taps(options):
    """The figures that place each sample in time (instants and plates), without those of the taps and amplifiers."""
    return {k: v for k, v in options.items() if k.startswith("skew") or k.startswith("plate") or k == "unit_ff"}


def source_curve(options, source, low, high):
    """The model's rejection across the source resistance, with the figures and with ideal taps."""
    exe = binary()
    ideal = ideal_taps(options)
    points = []
    for ohm in SOURCE_OHM:
        value, _ = model.model_rejection(exe, OUT, dict(options, rsrc_ohm=ohm), "source")
        plain, _ = model.model_rejection(exe, OUT, dict(ideal, rsrc_ohm=ohm), "source")
        points.append(dict(ohm=ohm, model_db=value, ideal_db=plain))
        print("model_records: %g ohm a side: model %.2f dB, ideal taps %.2f dB" % (ohm, value, plain), flush=True)
    save("source", dict(points=points, options=options, source=source, transistor=[low, high]))


def mismatch(options, source, deck):
    """Alias rejection over unit draws under each MIM model, seeds 1 to MISMATCH_DRAWS."""
    exe = binary()
    models, deck = kit_unit_sigmas(os.environ.get("PDK_ROOT", ""), deck)
    for entry in models:
        values = []
        for seed in range(1, MISMATCH_DRAWS + 1):
            value, _ = model.model_rejection(exe, OUT, dict(options, unit_sigma=entry["sigma"], seed=seed), "draw")
            values.append(value)
            if seed % 500 == 0:
                print("model_records: %s model, %d draws" % (entry["name"], seed), flush=True)
        entry.update(mismatch_summary(values), values=values)
        print("model_records: %s model, unit sigma %.4f %%: mean %.2f dB, sigma %.2f dB, 0.1 %% point %.2f dB, "
              "%.2f %% under 40 dB, %.2f %% under 45 dB" % (
                  entry["name"], 100 * entry["sigma"], entry["mean_db"], entry["sigma_db"], entry["tail_db"],
                  100 * entry["under_row"], 100 * entry["under_stretch"]), flush=True)
    print("model_records: signoff simulates the combined model, which %s includes" % deck, flush=True)
    save("mismatch", dict(models=models, deck=deck, options=options, source=source, seeds=[1, MISMATCH_DRAWS]))


MEANING = {
    "gain1": "integrator 1's OTA DC gain (V/V), ota bench circuit A",
    "gain2": "integrator 2's OTA DC gain (V/V), ota bench circuit A at k = 1 on ib2",
    "tap": "branch tap in Cu, from the DC taps run read at v1 = 0, with the model's own gain and residual "
           "divided out",
    "tau": "time constant that leaves the measured residual after the 100 ns transfer",
    "skew": "sampling instant after the phase edge, from the phase of the branch's step in the transistor "
            "alias run, with the source's lag at the bench's source added back",
    "plate": "input-side plate of the branch, fF a side: its units, their edge and its wiring, extracted core",
    "unit_ff": "tap unit with its edge (fF), mean of the taps on the extracted core",
    "cdac1": "DAC1 in tap units, extracted core",
    "ci1": "Ci1 in tap units, extracted core",
    "vref": "REFP - REFN of the corner (V)",
    "rsrc_ohm": "source resistance a side, the alias bench's",
}


def meaning_of(name):
    """What a model figure is, by its name or by its name without the branch number and unit."""
    return MEANING.get(name, MEANING.get(re.sub(r"\d(_ns|_ff)?$", "", name), ""))


def doc(transistor):
    band, level, spec = load("alias_band"), load("sndr_level"), load("spectrum")
    curve, spread = load("source"), load("mismatch")
    at_alias = min(band["points"], key=lambda p: abs(p["freq"] - model.ALIAS_HZ))
    lines = [
        "# Model records",
        "",
        "This file is generated by `scripts/model_records.py` (`make model-records`).",
        "Do not edit it by hand.",
        "",
        "Every figure here comes from the real-number model (`model/digsieve.sv`) run in Verilator, with the",
        "figures that the model bench measured at tt (`%s`)." % band["source"],
        "The transistor points come from the model bench's own alias runs on the extracted core, and those",
        "of the source curve from the alias bench.",
        "",
        "## Parameters",
        "",
        "Parameters not listed keep the model's ideal values (integrator 2 at 10, 4 and 16 of its unit,",
        "no comparator offset).",
        "",
        "| parameter | value | what it is |",
        "|---|---|---|",
    ]
    for name, value in sorted(band["options"].items()):
        lines.append("| %s | %.6g | %s |" % (name, value, meaning_of(name)))
    lines += [
        "",
        "## Alias rejection across the alias band",
        "",
        "Rejection is the in-band gain, from two DC levels, over the gain of a tone at fs plus the offset, each",
        "fitted to the per-period step of v1 over %d periods with DAC1 off. The ideal taps' curve is" % band["periods"],
        "13:-16:31:-16:13 sampled T/5 apart.",
        "",
        "| frequency (MHz) | model (dB) | ideal taps (dB) |",
        "|---|---|---|",
    ]
    for p in band["points"]:
        lines.append("| %.4f | %.2f | %.2f |" % (p["freq"] / 1e6, p["model_db"], p["ideal_db"]))
    lines += ["", "At %.4f MHz the model gives %.2f dB." % (at_alias["freq"] / 1e6, at_alias["model_db"]), ""]
    if transistor:
        lines += ["The model bench compares the model, with each corner's own figures, to the transistors at",
                  "1.9625 MHz. The specification allows 3 dB between them.", "",
                  "| model bench run | transistors, extracted core (dB) | model (dB) | difference (dB) |",
                  "|---|---|---|---|"]
        for p in transistor:
            model_db = p["alias_db"]
            lines.append("| %s (%s) | %.2f | %s | %s |" % (
                p["corner"], p["log"], p["alias_tr_db"], "-" if model_db is None else "%.2f" % model_db,
                "-" if model_db is None else "%.2f" % abs(model_db - p["alias_tr_db"])))
        lines.append("")
    lines += [
        "## Alias rejection against source resistance",
        "",
        "The source drives every branch that is on the input when a branch samples. Branch k samples while",
        "branch k - 1 is still in its transfer, so the input carries 76, 76, 73, 58 and 73 units at the five",
        "instants, and each sample follows the source by R_s times the plates on the input, as the model",
        "bench measured them on the extracted core. The model runs with the tt figures, and with ideal taps",
        "and the same instants and plates.",
        "The transistor points are the alias bench at tt (extracted core, no mismatch).",
        "",
        "| source a side (ohm) | model, tt figures (dB) | model, ideal taps (dB) |",
        "|---|---|---|",
    ]
    for p in curve["points"]:
        lines.append("| %g | %.2f | %.2f |" % (p["ohm"], p["model_db"], p["ideal_db"]))
    lines += ["", "| transistor point | source a side (ohm) | alias rejection (dB) |", "|---|---|---|"]
    for p in curve["transistor"]:
        lines.append("| `alias`, tt, extracted (%s) | %g | %.2f |" % (p["run"], p["ohm"], p["rejection_db"]))
    lines += [
        "",
        "The plot is `doc/plots/alias_source.png`.",
        "",
        "## Alias rejection over unit mismatch",
        "",
        "Each of the 89 tap units and the 25 DAC1 units on each side takes its own error, drawn with the",
        "model's seeds %d to %d under each of the kit's two MIM models. DAC1 is off in the alias runs, so its" % tuple(
            spread["seeds"]),
        "units do not move the rejection. The model runs with the tt figures at the bench's source, and",
        "the rejection is taken at 1.9625 MHz as in the alias band above. signoff's decks include the",
        "combined models (seen in `%s`), so the alias bench's own mismatch samples draw units at the" % spread["deck"],
        "first model's sigma.",
        "",
        "| MIM model | unit error | unit sigma | draws | mean (dB) | sigma (dB) | 0.1 % point (dB) | under 40 dB | under 45 dB |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for m in spread["models"]:
        lines.append("| %s (`%s`) | %s | %.4f %% | %d | %.2f | %.3f | %.2f | %.2f %% | %.2f %% |" % (
            m["name"], m["files"], m["formula"], 100 * m["sigma"], m["draws"], m["mean_db"], m["sigma_db"],
            m["tail_db"], 100 * m["under_row"], 100 * m["under_stretch"]))
    lines += [
        "",
        "The 0.1 %% point lies between ranks %d and %d, counted from the lowest, of the %d draws. The two sets" % (
            int(TAIL_SHARE * (spread["seeds"][1] - 1)) + 1, int(TAIL_SHARE * (spread["seeds"][1] - 1)) + 2,
            spread["seeds"][1]),
        "of draws take about 4 min of CPU (`make model-mismatch`).",
        "",
        "## SNDR against input level",
        "",
        "The tone is at %.1f Hz (331 cycles in %d periods) with a -20 dBFS tone at 1.9625 MHz," % (
            level["tone_hz"], level["periods"]),
        "Blackman window, band 0 to 41.67 kHz.",
        "",
        "| level (dBFS) | SNDR (dB) |",
        "|---|---|",
    ]
    for p in level["points"]:
        lines.append("| %d | %.2f |" % (p["dbfs"], p["sndr_db"]))
    lines += [
        "",
        "## Long spectrum",
        "",
        "A -6 dBFS tone at %.2f Hz and a -20 dBFS tone at 1.9625 MHz over %d periods give an in-band SNDR of %.2f dB"
        % (spec["tone_hz"], spec["periods"], spec["sndr_db"]),
        "(`doc/plots/spectrum.png`).",
        "",
    ]
    with open(os.path.join(ROOT, "doc", "model-records.md"), "w") as f:
        f.write("\n".join(lines))
    print("model_records: wrote doc/model-records.md", flush=True)


def plots(transistor):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    band, spec = load("alias_band"), load("spectrum")
    os.makedirs(os.path.join(ROOT, "doc", "plots"), exist_ok=True)

    # Draw the alias band
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=80)
    freqs = [p["freq"] / 1e6 for p in band["points"]]
    fine = [FS - BAND + 2 * BAND * i / 400 for i in range(401)]
    ax.plot([f / 1e6 for f in fine], [ideal_rejection_db(f) for f in fine], color="0.6", label="ideal taps")
    ax.plot(freqs, [p["model_db"] for p in band["points"]], "o-", ms=3, label="model, tt figures")
    for p in transistor:
        ax.plot([model.ALIAS_HZ / 1e6], [p["alias_tr_db"]], "s", ms=6, label="transistors, extracted core, model bench %s" % p["corner"])
    ax.axhline(40, color="r", lw=0.8, ls="--")
    ax.set_xlabel("input frequency (MHz)")
    ax.set_ylabel("alias rejection (dB)")
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, loc="upper center")
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "doc", "plots", "alias_band.png"))
    plt.close(fig)

    # Draw the spectrum
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=80)
    ax.plot([p[0] / 1e3 for p in spec["points"]], [p[1] for p in spec["points"]], lw=0.5)
    ax.axvline(BAND / 1e3, color="r", lw=0.8, ls="--")
    image = (FS - model.ALIAS_HZ) / 1e3
    ax.annotate("1.9625 MHz tone\nat %.1f kHz" % image, xy=(image, -60), xytext=(image + 8, -30), fontsize=7,
                arrowprops=dict(arrowstyle="->", lw=0.6))
    ax.set_xlabel("frequency (kHz)")
    ax.set_ylabel("dBFS per bin")
    ax.set_title("model (tt figures), -6 dBFS at %.0f Hz + -20 dBFS at 1.9625 MHz, %d periods, SNDR %.1f dB"
                 % (spec["tone_hz"], spec["periods"], spec["sndr_db"]), fontsize=7)
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "doc", "plots", "spectrum.png"))
    plt.close(fig)
    print("model_records: wrote doc/plots/alias_band.png and doc/plots/spectrum.png", flush=True)
    source_plot(load("source"))


def source_plot(curve):
    """Rejection against source resistance: the model's curves and the transistor points."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(5.6, 3.4), dpi=80)
    ohms = [p["ohm"] for p in curve["points"]]
    ax.semilogx(ohms, [p["model_db"] for p in curve["points"]], "o-", ms=3, label="model, tt figures")
    ax.semilogx(ohms, [p["ideal_db"] for p in curve["points"]], "--", color="0.5", label="model, ideal taps")
    ax.semilogx([p["ohm"] for p in curve["transistor"]], [p["rejection_db"] for p in curve["transistor"]], "s",
                ms=6, color="k", label="transistors, alias, tt, extracted core")
    ax.axhline(40, color="r", lw=0.8, ls="--")
    ax.set_xlabel("source resistance a side (ohm)")
    ax.set_ylabel("alias rejection at 1.9625 MHz (dB)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower left")
    ax.set_title("model: the model bench's tt figures; transistors: alias runs %s" % " and ".join(
        p["run"].split(os.sep)[2] for p in curve["transistor"]), fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "doc", "plots", "alias_source.png"))
    plt.close(fig)
    print("model_records: wrote doc/plots/alias_source.png", flush=True)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("step", choices=["alias-band", "sndr-level", "spectrum", "source", "mismatch", "doc", "plots"])
    parser.add_argument("--figures", default="build/signoff/model_tt")
    parser.add_argument("--transistor", default="build/signoff/model_*/spec/model/*/command.log")
    parser.add_argument("--low", default="build/signoff/alias_1ohm", help="alias run at the low source")
    parser.add_argument("--high", default="build/signoff/digsieve", help="alias run at the bench's source")
    args = parser.parse_args()
    try:
        if args.step in ("alias-band", "sndr-level", "spectrum"):
            options, source = figures_from(args.figures)
            source = os.path.relpath(source, ROOT)
            {"alias-band": alias_band, "sndr-level": sndr_level, "spectrum": spectrum}[args.step](options, source)
        elif args.step == "source":
            options, source = figures_from(args.figures)
            source_curve(options, os.path.relpath(source, ROOT), alias_point(args.low), alias_point(args.high))
        elif args.step == "mismatch":
            options, source = figures_from(args.figures)
            mismatch(options, os.path.relpath(source, ROOT), os.path.join(ROOT, alias_point(args.low)["run"], "run.sp"))
        elif args.step == "doc":
            doc(transistor_points(args.transistor))
        else:
            plots(transistor_points(args.transistor))
    except (model.BenchError, alias_fit.FitError, OSError) as err:
        raise SystemExit("model_records: %s" % err)


if __name__ == "__main__":
    main()
