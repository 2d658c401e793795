"""Datasheet table tests."""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "scripts"))

import datasheet_tables as dt

CASES = os.path.join(HERE, "cases", "datasheet")


def build(values, pending=()):
    specs = dt.load_config(os.path.join(CASES, "rows.toml"))
    return dt.tables(specs, dt.read_values(os.path.join(CASES, values)), set(pending), "run X")


def cells(line):
    return [c.strip() for c in line.strip("|").split("|")]


def test_min_typ_max_and_sources():
    out = build("worst_first.csv")
    assert set(out) == {"schematic", "extracted", "model"}
    gain = cells(out["schematic"][0])
    assert gain[1:6] == [">= 60", "58.5", "70", "70", "dB"], gain
    assert gain[6] == "missed"
    settle = cells(out["extracted"][0])
    assert settle[1:5] == ["<= 80", "60.5", "60.5", "63.5"], settle
    assert settle[6] == "met"
    assert "ss_cold / tt" in settle[7]


def test_model_rows_go_to_the_model_table():
    out = build("worst_first.csv")
    assert len(out["model"]) == 1 and "SNDR" in out["model"][0]
    assert all("SNDR" not in line for line in out["extracted"])


def test_both_orders_give_the_same_table():
    assert build("worst_first.csv") == build("worst_last.csv")


def test_pending_row_is_marked():
    out = build("worst_last.csv", pending=["gain"])
    assert cells(out["schematic"][0])[6] == "missed (pending)"


def must_fail(call):
    try:
        call()
    except dt.TableError:
        return
    raise AssertionError("no error")


def test_garbled_value_fails():
    must_fail(lambda: build("garbled.csv"))


def test_unknown_row_fails():
    must_fail(lambda: build("unknown_row.csv"))


def test_missing_file_fails():
    must_fail(lambda: build("no_such_file.csv"))


def test_layout_and_named_benches_go_to_the_extracted_table():
    specs = [{"name": "a", "figure": "amp.gain_db", "min": 60},
             {"name": "s", "figure": "step.time_ns", "max": 80}]
    values = [("a", "tt", 70.0, "schematic"), ("s", "tt", 60.0, "layout"), ("s", "ss_cold", 61.0, "schematic")]
    out = dt.tables(specs, values, extracted_benches=("step",))
    assert set(out) == {"schematic", "extracted"}, out
    assert len(out["extracted"]) == 1 and "60 |" in out["extracted"][0]
    out = dt.tables(specs, values)
    assert "schematic" in out and "extracted" in out


def test_unknown_netlist_fails():
    specs = [{"name": "a", "figure": "amp.gain_db", "min": 60}]
    try:
        dt.tables(specs, [("a", "tt", 70.0, "nokit")])
    except dt.TableError:
        return
    raise AssertionError("a netlist that no table takes passed")


def test_loop_note_belongs_to_the_table_that_holds_its_rows():
    specs = [{"name": "pm", "figure": "loop.pm_deg", "min": 55},
             {"name": "a", "figure": "amp.gain_db", "min": 60},
             {"name": "s", "figure": "step.time_ns", "max": 80}]
    values = [("pm", "tt", 85.0, "schematic"), ("a", "tt", 70.0, "schematic"),
              ("s", "tt", 60.0, "layout")]
    out = dt.notes(specs, values)
    assert out == {("schematic", dt.BENCH_NOTES["loop"])}, out
    assert "upper bounds" in dt.BENCH_NOTES["loop"]
    # the same values in the other order give the same notes
    assert dt.notes(specs, values[::-1]) == out
    # no loop row, no note
    assert dt.notes(specs, values[1:]) == set()


def test_datasheet_holds_the_loop_note_beneath_its_schematic_table():
    text = open(os.path.join(os.path.dirname(HERE), "doc", "datasheet.md")).read()
    schematic = text.split("### Schematic\n", 1)[1].split("\n### ", 1)[0]
    table_end = schematic.rstrip().rsplit("|\n", 1)
    assert len(table_end) == 2, "no table under ### Schematic"
    assert table_end[1].strip() == dt.BENCH_NOTES["loop"], table_end[1]


def test_notes_of_an_unknown_row_fail():
    must_fail(lambda: dt.notes([{"name": "pm", "figure": "loop.pm_deg", "min": 55}],
                               [("other", "tt", 85.0, "schematic")]))
