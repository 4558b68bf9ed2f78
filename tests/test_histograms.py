import csv
import json

import pytest

from cerise.prove import histograms

RUN = "`cerise prove playback` at commit abc1234, 2026-12-20"


def sink(corner="ff_m40", error=1.0, **changes):
    """A playback row whose model time is error % off a 100 ps reference, Elmore 30 % pessimistic."""
    row = {"case": "short_a", "class": "short", "corner": corner, "driver": "sg13g2_buf_8",
           "arc": "A positive_unate", "sense": "positive_unate", "input_edge": "rise", "output_edge": "rise",
           "input_slew_ps": "18.6", "stage": "1", "net": "n1", "sink": "u1:A", "sink_cell": "sg13g2_inv_1",
           "t50_reference_ps": "100", "t50_model_ps": f"{100 + error:g}", "error_pct": f"{error:g}",
           "sink_part_pct": f"{error * 0.75:g}", "driver_part_pct": f"{error * 0.25:g}",
           "normalised": f"{abs(error) / 5:g}", "elmore_ps": "130", "elmore_pessimism_pct": "30"}
    row.update(changes)
    return row


def table(folder, corner, rows, columns=histograms.COLUMNS):
    folder.mkdir(parents=True, exist_ok=True)
    with (folder / f"{corner}.csv").open("w", newline="") as stream:
        writer = csv.DictWriter(stream, columns, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)


def item(name, table_ps, ngspice_ps):
    return {"name": name, "status": "pass", "gate": True, "table_ps": table_ps, "ngspice_ps": ngspice_ps}


ITEMS = [
    {"name": "sg13g2_buf_8/ff_m40/capacitance/A", "status": "pass", "text": "capacitance is 10.3 fF"},
    item("sg13g2_buf_8/ff_m40/delay/A-X/rise", 101.0, [100.0, 100.0]),
    item("sg13g2_buf_8/ff_m40/delay/A-X/fall", 97.0, [98.0, 120.0]),
    item("sg13g2_buf_8/ff_m40/slew/A-X/fall/between", 118.0, [98.0, 120.0]),
    item("sg13g2_buf_8/tt_27/delay/A-X/rise", 200.0, [204.0, 204.0]),
]


def report(path, items=ITEMS):
    path.write_text(json.dumps({"checks": {"arcs": {"status": "pass", "items": items}}}))
    return path


ROWS = {
    "ff_m40": [sink(error=3.0, sink="u1:A"), sink(error=-1.5, sink="u2:A"), sink(error=0.5, sink="u3:A"),
               sink(error=-4.0, sink="u4:A", **{"class": "tree", "case": "tree_a"}),
               sink(error=2.0, sink="u5:A", sense="negative_unate", output_edge="fall",
                    **{"class": "tree", "case": "tree_a"})],
    "tt_27": [sink("tt_27", error=-2.0, sink="u1:A"), sink("tt_27", error=1.0, sink="u2:A", input_edge="fall"),
              sink("tt_27", error=20.0, sink="u3:A", elmore_ps="600", elmore_pessimism_pct="500")],
}


def inputs(tmp_path, reverse=False):
    for corner, rows in ROWS.items():
        table(tmp_path / "playback", corner, rows[::-1] if reverse else rows)
    return tmp_path / "playback", report(tmp_path / "report.json", ITEMS[::-1] if reverse else ITEMS)


def summary_rows(text):
    """{(row, column, series): (count, least, median, greatest, the rest)} of a chart's SUMMARY section."""
    lines = text.split("SUMMARY\n")[1].split("\n\n")[0].splitlines()[1:]
    found = {}
    for line in lines:
        words = line.split(None, 7)
        found[tuple(words[:3])] = tuple(words[3:])
    return found


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    tmp_path = tmp_path_factory.mktemp("histograms")
    playback, report_json = inputs(tmp_path)
    files = histograms.write(playback, report_json, tmp_path / "out", RUN)
    return tmp_path, files


# TABLES

def test_the_files_written(written):
    tmp_path, files = written
    stems = ["playback_error", "playback_arcs", "playback_parts", "elmore_pessimism", "arcs"]
    assert [file.name for file in files] == [f"{stem}.{ext}" for stem in stems for ext in ("png", "txt")] + [
        "playback_sinks.txt"]
    for file in files:
        if file.suffix == ".txt":
            assert f"Run: {RUN}" in file.read_text()


def test_least_median_greatest_and_counts(written):
    tmp_path, _ = written
    rows = summary_rows((tmp_path / "out" / "playback_error.txt").read_text())
    assert rows[("ff_m40", "short", "error")][:4] == ("3", "-1.50", "+0.50", "+3.00")
    assert rows[("ff_m40", "short", "error")][4] == "short_a u1:A rise 18.6 ps"
    assert rows[("ff_m40", "tree", "error")][:4] == ("2", "-4.00", "-1.00", "+2.00")
    assert rows[("tt_27", "short", "error")][:4] == ("3", "-2.00", "+1.00", "+20.00")
    # A class missing at a corner is a row of count 0, never dropped
    assert rows[("tt_27", "tree", "error")] == ("0", "-", "-", "-")
    arcs = summary_rows((tmp_path / "out" / "playback_arcs.txt").read_text())
    assert list(arcs)[:2] == [("ff_m40", "negative_unate/fall", "error"), ("ff_m40", "positive_unate/rise", "error")]
    assert arcs[("ff_m40", "positive_unate/rise", "error")][:4] == ("4", "-4.00", "-0.50", "+3.00")
    assert arcs[("ff_m40", "negative_unate/fall", "error")][:4] == ("1", "+2.00", "+2.00", "+2.00")
    parts = summary_rows((tmp_path / "out" / "playback_parts.txt").read_text())
    assert parts[("ff_m40", "short", "sink_part")][:4] == ("3", "-1.12", "+0.38", "+2.25")
    assert parts[("ff_m40", "short", "driver_part")][:4] == ("3", "-0.38", "+0.12", "+0.75")


def test_bin_counts_and_the_outer_bin(written):
    tmp_path, _ = written
    text = (tmp_path / "out" / "playback_error.txt").read_text()
    ff = text.split("BINS of error at corner ff_m40")[1].split("\n\n")[0].splitlines()
    assert ff[1].split() == ["bin", "(%)", "short", "tree"]
    assert ff[2].split() == ["-4", "to", "-3.5", "0", "1"]
    assert ff[-1].split() == ["+3", "to", "+3.5", "1", "0"]
    counts = {" ".join(line.split()[:-2]): line.split()[-2:] for line in ff[2:]}
    assert counts["-1.5 to -1"] == ["1", "0"]
    assert counts["+0.5 to +1"] == ["1", "0"]
    assert sum(int(value) for line in ff[2:] for value in line.split()[-2:]) == 5
    tt = text.split("BINS of error at corner tt_27")[1].splitlines()
    assert tt[-1].split() == ["+16", "and", "above", "1", "0"]


def test_elmore_pessimism_range(written):
    tmp_path, _ = written
    rows = summary_rows((tmp_path / "out" / "elmore_pessimism.txt").read_text())
    assert rows[("tt_27", "short", "pessimism")][:4] == ("3", "+30.00", "+30.00", "+500.00")
    assert rows[("ff_m40", "tree", "pessimism")][:4] == ("2", "+30.00", "+30.00", "+30.00")


def test_sinks_table_sorted_by_magnitude_and_named(written):
    tmp_path, _ = written
    lines = (tmp_path / "out" / "playback_sinks.txt").read_text().split("\n\n")[1].splitlines()
    assert lines[0].split()[:5] == ["case", "class", "corner", "stage", "sink"]
    rows = [line.split() for line in lines[1:]]
    assert [(row[0], row[2], row[4], row[9]) for row in rows] == [
        ("short_a", "tt_27", "u3:A", "+20.00"), ("tree_a", "ff_m40", "u4:A", "-4.00"),
        ("short_a", "ff_m40", "u1:A", "+3.00"), ("tree_a", "ff_m40", "u5:A", "+2.00"),
        ("short_a", "tt_27", "u1:A", "-2.00"), ("short_a", "ff_m40", "u2:A", "-1.50"),
        ("short_a", "tt_27", "u2:A", "+1.00"), ("short_a", "ff_m40", "u3:A", "+0.50")]
    assert rows[1][6:12] == ["rise", "rise", "18.6", "-4.00", "-3.00", "-1.00"]


def test_arcs_against_the_nearer_ngspice_value(written):
    tmp_path, _ = written
    rows = summary_rows((tmp_path / "out" / "arcs.txt").read_text())
    # 101 against 100: +1 %; 97 against 98 of 98 to 120: -1.02 %; 118 against 120: -1.67 %
    assert rows[("ff_m40", "delay", "error")] == ("2", "-1.02", "-0.01", "+1.00",
                                                  "sg13g2_buf_8/ff_m40/delay/A-X/fall")
    assert rows[("ff_m40", "slew", "error")][:4] == ("1", "-1.67", "-1.67", "-1.67")
    assert rows[("tt_27", "delay", "error")][:4] == ("1", "-1.96", "-1.96", "-1.96")
    assert rows[("tt_27", "slew", "error")][0] == "0"


def test_arc_items_read_and_other_kinds_passed_over(tmp_path):
    arcs = histograms.read_arcs(report(tmp_path / "report.json"))
    assert [(arc.corner, arc.kind, arc.ngspice_ps) for arc in arcs] == [
        ("ff_m40", "delay", 98.0), ("ff_m40", "delay", 100.0), ("ff_m40", "slew", 120.0), ("tt_27", "delay", 204.0)]
    assert arcs[0].error_pct == pytest.approx(-100 / 98, rel=1e-12, abs=0)


# BINS

def test_bins_just_past_each_limit():
    bins = histograms.Bins(-16, 16, 0.5)
    counts = bins.counts([-16.000001, -16, 15.999999, 16, 0, -0.000001])
    assert len(counts) == len(bins.edges()) + 1 == len(bins.labels()) == 66
    assert (counts[0], counts[1], counts[-2], counts[-1]) == (1, 1, 1, 1)
    assert (bins.labels()[32], counts[32], bins.labels()[33], counts[33]) == ("-0.5 to +0", 1, "+0 to +0.5", 1)


# FIGURES

def test_pngs_small_and_the_same_bytes_again(written):
    tmp_path, files = written
    playback, report_json = tmp_path / "playback", tmp_path / "report.json"
    again = histograms.write(playback, report_json, tmp_path / "again", RUN)
    for first, second in zip(files, again):
        assert first.read_bytes() == second.read_bytes(), first.name
        if first.suffix == ".png":
            data = first.read_bytes()
            assert data.startswith(b"\x89PNG") and len(data) < 150_000
            assert b"tIME" not in data and b"Software" not in data


def test_both_orders_of_rows_give_the_same_files(written, tmp_path):
    _, files = written
    playback, report_json = inputs(tmp_path, reverse=True)
    reversed_files = histograms.write(playback, report_json, tmp_path / "out", RUN)
    for first, second in zip(files, reversed_files):
        assert first.read_bytes() == second.read_bytes(), first.name


def test_the_run_is_named_in_the_png(written, tmp_path):
    tmp_path_first, files = written
    other = histograms.write(tmp_path_first / "playback", tmp_path_first / "report.json", tmp_path / "out",
                             RUN.replace("abc1234", "def5678"))
    assert [a.read_bytes() != b.read_bytes() for a, b in zip(files, other)] == [True] * len(files)


# FAILURES

def garble(tmp_path, what):
    """Inputs with one fault; returns (playback folder, report)."""
    playback, report_json = inputs(tmp_path)
    rows = ROWS["ff_m40"]
    if what == "no folder":
        return tmp_path / "none", report_json
    if what == "no table":
        for path in playback.glob("*.csv"):
            path.unlink()
    if what == "empty file":
        (playback / "ff_m40.csv").write_text("")
    if what == "no rows":
        table(playback, "ff_m40", [])
    if what == "no column":
        table(playback, "ff_m40", rows, [column for column in histograms.COLUMNS if column != "sink_part_pct"])
    if what == "not a number":
        table(playback, "ff_m40", rows + [sink(error=1.0, sink="u9:A", driver_part_pct="0.2x")])
    if what == "not finite":
        table(playback, "ff_m40", rows + [sink(error=1.0, sink="u9:A", normalised="nan")])
    if what == "short row":
        (playback / "ff_m40.csv").write_text(",".join(histograms.COLUMNS) + "\nshort_a,short,ff_m40\n")
    if what == "wrong sign":
        table(playback, "ff_m40", rows + [sink(error=1.0, sink="u9:A", error_pct="-1")])
    if what == "wrong pessimism":
        table(playback, "ff_m40", rows + [sink(error=1.0, sink="u9:A", elmore_pessimism_pct="-30")])
    if what == "unknown class":
        table(playback, "ff_m40", rows + [sink(error=1.0, sink="u9:A", **{"class": "bus"})])
    if what == "other corner":
        table(playback, "ff_m40", rows + [sink("tt_27", error=1.0, sink="u9:A")])
    if what == "twice":
        table(playback, "ff_m40", rows + [sink(error=2.0, sink="u1:A")])
    if what == "no report":
        report_json.unlink()
    if what == "garbled report":
        report_json.write_text("{checks")
    if what == "no arcs items":
        report_json.write_text(json.dumps({"checks": {"arcs": {"status": "pass", "items": []}}}))
    if what == "no arcs":
        report_json.write_text(json.dumps({"checks": {"lock": {"items": ITEMS}}}))
    if what == "capacitance only":
        report(report_json, ITEMS[:1])
    if what == "no table_ps":
        report(report_json, ITEMS + [{"name": "sg13g2_buf_8/ff_m40/delay/A-X/rise/between", "ngspice_ps": [1.0]}])
    if what == "empty ngspice_ps":
        report(report_json, ITEMS + [item("sg13g2_buf_8/ff_m40/delay/A-X/rise/between", 1.0, [])])
    return playback, report_json


@pytest.mark.parametrize("what, message", [
    ("no folder", "no playback folder"), ("no table", "no playback tables"), ("empty file", "table is empty"),
    ("no rows", "holds no rows"), ("no column", "no column sink_part_pct"),
    ("not a number", "driver_part_pct '0.2x' is not a number"), ("not finite", "normalised 'nan' is not a finite"),
    ("short row", "fewer fields"), ("wrong sign", "error_pct -1 is not"),
    ("wrong pessimism", "elmore_pessimism_pct -30 is not"), ("unknown class", "class 'bus'"),
    ("other corner", "corner tt_27 in the table of ff_m40"), ("twice", "u1:A of short_a at rise 18.6 ps again"),
    ("no report", "no signoff report"), ("garbled report", "cannot be read"), ("no arcs items", "no arcs items"),
    ("no arcs", "no arcs items"), ("capacitance only", "no delay or slew item"),
    ("no table_ps", "has no number table_ps"), ("empty ngspice_ps", "positive numbers ngspice_ps"),
])
def test_bad_inputs_fail_and_write_nothing(tmp_path, what, message):
    playback, report_json = garble(tmp_path, what)
    with pytest.raises(histograms.HistogramError, match=message):
        histograms.write(playback, report_json, tmp_path / "out", RUN)
    assert not (tmp_path / "out").exists()


def test_an_unnamed_run_fails(tmp_path):
    playback, report_json = inputs(tmp_path)
    with pytest.raises(histograms.HistogramError, match="not named"):
        histograms.write(playback, report_json, tmp_path / "out", " ")
