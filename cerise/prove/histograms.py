import bisect
import csv
import json
import math
import statistics
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

COLUMNS = ("case", "class", "corner", "driver", "arc", "sense", "input_edge", "output_edge", "input_slew_ps",
           "stage", "net", "sink", "sink_cell", "t50_reference_ps", "t50_model_ps", "error_pct", "sink_part_pct",
           "driver_part_pct", "normalised", "elmore_ps", "elmore_pessimism_pct")
NUMBERS = ("input_slew_ps", "t50_reference_ps", "t50_model_ps", "error_pct", "sink_part_pct", "driver_part_pct",
           "normalised", "elmore_ps", "elmore_pessimism_pct")
NET_CLASSES = ("short", "long", "tree", "repeated")
EDGES = ("rise", "fall")
KINDS = ("delay", "slew")

# A signed percentage may differ from the one its times give by the rounding of the times in the CSV.
ROUNDING_PCT = 0.5

# Fixed size and resolution: each PNG stays near 100 kB whatever the data.
SIZE = (10.0, 6.5)
DPI = 80
# Without the Software key the PNG bytes repeat from run to run.
METADATA = {"Software": None}
STYLE = {"font.size": 7, "axes.titlesize": 7, "axes.labelsize": 7, "xtick.labelsize": 6, "ytick.labelsize": 6,
         "legend.fontsize": 6, "figure.titlesize": 9}
COLOURS = ("#1f5a96", "#c0502a")


class HistogramError(Exception):
    """A playback table or signoff report that cannot be drawn: missing, garbled or empty."""


# BINS

@dataclass(frozen=True)
class Bins:
    """Fixed edges low, low + step, ... high. A value below low falls in the lower outer bin, one at
    high or above in the upper outer bin; every other bin holds [edge, next edge)."""
    low: int | float
    high: int | float
    step: int | float

    def edges(self):
        return [self.low + index * self.step for index in range(round((self.high - self.low) / self.step) + 1)]

    def counts(self, values):
        """Counts of the outer bins and the bins between: len(edges()) + 1 numbers, lowest first."""
        edges = self.edges()
        counts = [0] * (len(edges) + 1)
        for value in values:
            counts[bisect.bisect_right(edges, value)] += 1
        return counts

    def labels(self):
        edges = self.edges()
        return ([f"below {edges[0]:+g}"] + [f"{low:+g} to {high:+g}" for low, high in zip(edges, edges[1:])]
                + [f"{edges[-1]:+g} and above"])

    def words(self):
        return (f"bins {self.step:g} % wide from {self.low:+g} % to {self.high:+g} %, each holding its lower "
                f"edge; a value beyond falls in an outer bin")


ERROR_BINS = Bins(-16, 16, 0.5)
ELMORE_BINS = Bins(-100, 300, 10)
ARC_BINS = Bins(-10, 10, 0.5)


# PLAYBACK TABLES

@dataclass(frozen=True, order=True)
class Sink:
    """One row of a playback table: a sink at one input edge and slew."""
    corner: str
    net_class: str
    case: str
    driver: str
    arc: str
    sense: str
    input_edge: str
    output_edge: str
    input_slew_ps: float
    stage: int
    net: str
    sink: str
    sink_cell: str
    t50_reference_ps: float
    t50_model_ps: float
    error_pct: float
    sink_part_pct: float
    driver_part_pct: float
    normalised: float
    elmore_ps: float
    elmore_pessimism_pct: float

    @property
    def arc_class(self):
        return f"{self.sense}/{self.output_edge}"

    @property
    def name(self):
        return f"{self.case} {self.sink} {self.input_edge} {self.input_slew_ps:g} ps"


def _number(text, column, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise HistogramError(f"{where}: {column} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise HistogramError(f"{where}: {column} {text!r} is not a finite number")
    return value


def _agrees(pct, difference, reference):
    return abs(pct - 100 * difference / reference) <= ROUNDING_PCT


def parse_row(row, corner, where):
    """The Sink of one CSV row of the corner's table; a row that is short, garbled or inconsistent fails."""
    if None in row or any(row[column] is None for column in COLUMNS):
        raise HistogramError(f"{where}: the row has {'more' if None in row else 'fewer'} fields than the header")
    text = {column: row[column].strip() for column in COLUMNS}
    blank = [column for column in COLUMNS if not text[column]]
    if blank:
        raise HistogramError(f"{where}: {blank[0]} is empty")
    numbers = {column: _number(text[column], column, where) for column in NUMBERS}
    try:
        stage = int(text["stage"])
    except ValueError:
        raise HistogramError(f"{where}: stage {text['stage']!r} is not a whole number") from None
    if stage < 1:
        raise HistogramError(f"{where}: stage {stage} is not 1 or more")
    if text["corner"] != corner:
        raise HistogramError(f"{where}: corner {text['corner']} in the table of {corner}")
    if text["class"] not in NET_CLASSES:
        raise HistogramError(f"{where}: class {text['class']!r} is none of {', '.join(NET_CLASSES)}")
    for column in ("input_edge", "output_edge"):
        if text[column] not in EDGES:
            raise HistogramError(f"{where}: {column} {text[column]!r} is neither rise nor fall")
    reference = numbers["t50_reference_ps"]
    if reference <= 0:
        raise HistogramError(f"{where}: t50_reference_ps {reference:g} is not positive")
    if not _agrees(numbers["error_pct"], numbers["t50_model_ps"] - reference, reference):
        raise HistogramError(f"{where}: error_pct {numbers['error_pct']:+g} is not 100 (t50_model_ps - "
                             f"t50_reference_ps) / t50_reference_ps")
    if not _agrees(numbers["elmore_pessimism_pct"], numbers["elmore_ps"] - reference, reference):
        raise HistogramError(f"{where}: elmore_pessimism_pct {numbers['elmore_pessimism_pct']:+g} is not 100 "
                             f"(elmore_ps - t50_reference_ps) / t50_reference_ps")
    return Sink(corner, text["class"], text["case"], text["driver"], text["arc"], text["sense"], text["input_edge"],
                text["output_edge"], numbers["input_slew_ps"], stage, text["net"], text["sink"], text["sink_cell"],
                reference, numbers["t50_model_ps"], numbers["error_pct"], numbers["sink_part_pct"],
                numbers["driver_part_pct"], numbers["normalised"], numbers["elmore_ps"],
                numbers["elmore_pessimism_pct"])


def read_playback(playback_dir):
    """Every Sink of the playback tables <corner>.csv in the folder, sorted. A missing folder, a folder
    without tables, a table without rows or a column, and a repeated sink fail."""
    folder = Path(playback_dir)
    if not folder.is_dir():
        raise HistogramError(f"no playback folder {folder}; run `cerise prove playback` first")
    paths = sorted(folder.glob("*.csv"))
    if not paths:
        raise HistogramError(f"no playback tables <corner>.csv in {folder}")
    sinks, seen = [], {}
    for path in paths:
        with path.open(newline="") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames is None:
                raise HistogramError(f"{path}: the table is empty")
            missing = [column for column in COLUMNS if column not in reader.fieldnames]
            if missing:
                raise HistogramError(f"{path}: no column {', '.join(missing)}")
            count = 0
            for row in reader:
                where = f"{path} line {reader.line_num}"
                sink = parse_row(row, path.stem, where)
                key = (sink.case, sink.arc, sink.sink, sink.input_edge, sink.input_slew_ps)
                if key in seen.setdefault(path.stem, {}):
                    raise HistogramError(f"{where}: sink {sink.sink} of {sink.case} at {sink.input_edge} "
                                         f"{sink.input_slew_ps:g} ps again, first at {seen[path.stem][key]}")
                seen[path.stem][key] = where
                sinks.append(sink)
                count += 1
        if not count:
            raise HistogramError(f"{path}: the table holds no rows")
    return sorted(sinks)


# SIGNOFF ARCS

@dataclass(frozen=True, order=True)
class Arc:
    """One delay or slew item of signoff's arcs check: the table against the nearer ngspice value."""
    corner: str
    kind: str
    name: str
    table_ps: float
    ngspice_ps: float

    @property
    def error_pct(self):
        return 100 * (self.table_ps - self.ngspice_ps) / self.ngspice_ps


def read_arcs(report_json):
    """The Arc of every delay and slew item of the report's arcs check, sorted.

    ngspice_ps is a list: the least and the greatest over the arc's side states, equal where the
    arc has one. The error is taken against the value nearer the table, as signoff judges it.
    """
    path = Path(report_json)
    if not path.is_file():
        raise HistogramError(f"no signoff report {path}")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise HistogramError(f"{path}: the report cannot be read: {error}") from None
    checks = report.get("checks") if isinstance(report, dict) else None
    arcs = checks.get("arcs") if isinstance(checks, dict) else None
    items = arcs.get("items") if isinstance(arcs, dict) else None
    if not isinstance(items, list) or not items:
        raise HistogramError(f"{path}: the report has no arcs items")
    found = []
    for item in items:
        name = item.get("name") if isinstance(item, dict) else None
        if not isinstance(name, str):
            raise HistogramError(f"{path}: an arcs item without a name: {item!r}")
        parts = name.split("/")
        if len(parts) < 3 or parts[2] not in KINDS:
            continue
        if len(parts) < 5:
            raise HistogramError(f"{path}: item {name} is not cell/corner/kind/arc/edge")
        table = item.get("table_ps")
        spice = item.get("ngspice_ps")
        if isinstance(table, bool) or not isinstance(table, (int, float)) or not math.isfinite(table):
            raise HistogramError(f"{path}: item {name} has no number table_ps")
        if (not isinstance(spice, list) or not spice
                or any(isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
                       or value <= 0 for value in spice)):
            raise HistogramError(f"{path}: item {name} has no list of positive numbers ngspice_ps")
        nearer = min(spice, key=lambda value: (abs(table - value), value))
        found.append(Arc(parts[1], parts[2], name, float(table), float(nearer)))
    if not found:
        raise HistogramError(f"{path}: the arcs check has no delay or slew item")
    return sorted(found)


# CHARTS

@dataclass
class Chart:
    """A grid of histograms: rows x columns of panels, each holding one value list per series."""
    title: str
    axis: str
    bins: Bins
    row_name: str
    rows: tuple
    column_name: str
    columns: tuple
    series: tuple
    values: dict = field(default_factory=dict)

    def add(self, row, column, series, value, name):
        self.values.setdefault((row, column, series), []).append((value, name))

    def panel(self, row, column, series):
        return sorted(self.values.get((row, column, series), []))


def summary(pairs):
    """(count, least, median, greatest, name of the greatest |value|) of sorted (value, name) pairs."""
    if not pairs:
        return 0, None, None, None, ""
    values = [value for value, _ in pairs]
    worst = min(pairs, key=lambda pair: (-abs(pair[0]), pair[1], pair[0]))
    return len(values), values[0], statistics.median(values), values[-1], worst[1]


def net_classes(sinks):
    present = {sink.net_class for sink in sinks}
    return tuple(name for name in NET_CLASSES if name in present)


def arc_classes(sinks):
    return tuple(f"{sense}/{edge}" for sense, _, edge in
                 sorted({(sink.sense, EDGES.index(sink.output_edge), sink.output_edge) for sink in sinks}))


def charts(sinks, arcs):
    """(file stem, Chart) of every figure, in a fixed order."""
    corners = tuple(sorted({sink.corner for sink in sinks}))
    classes = net_classes(sinks)
    made = {
        "playback_error": Chart("Playback error per sink, signed: 100 (model - reference) / reference",
                                "error (%)", ERROR_BINS, "corner", corners, "net class", classes, ("error",)),
        "playback_arcs": Chart("Playback error per sink by driver arc (sense, output edge), signed",
                               "error (%)", ERROR_BINS, "corner", corners, "arc class", arc_classes(sinks),
                               ("error",)),
        "playback_parts": Chart("Playback error per sink in its parts, signed: sink part and driver part",
                                "part of the error (%)", ERROR_BINS, "corner", corners, "net class", classes,
                                ("sink_part", "driver_part")),
        "elmore_pessimism": Chart("Elmore pessimism per sink, signed: 100 (stage Elmore - reference) / reference",
                                  "pessimism (%)", ELMORE_BINS, "corner", corners, "net class", classes,
                                  ("pessimism",)),
    }
    for sink in sinks:
        made["playback_error"].add(sink.corner, sink.net_class, "error", sink.error_pct, sink.name)
        made["playback_arcs"].add(sink.corner, sink.arc_class, "error", sink.error_pct, sink.name)
        made["playback_parts"].add(sink.corner, sink.net_class, "sink_part", sink.sink_part_pct, sink.name)
        made["playback_parts"].add(sink.corner, sink.net_class, "driver_part", sink.driver_part_pct, sink.name)
        made["elmore_pessimism"].add(sink.corner, sink.net_class, "pessimism", sink.elmore_pessimism_pct, sink.name)
    made["arcs"] = Chart("Signoff arcs: table against ngspice, signed: 100 (table - ngspice) / ngspice",
                         "error (%)", ARC_BINS, "corner", tuple(sorted({arc.corner for arc in arcs})), "kind",
                         KINDS, ("error",))
    for arc in arcs:
        made["arcs"].add(arc.corner, arc.kind, "error", arc.error_pct, arc.name)
    return list(made.items())


# TEXT TABLES

def _signed(value):
    return "-" if value is None else f"{value:+.2f}"


def fixed_width(header, rows, right=()):
    """Plain columns two spaces apart; the columns named in right are aligned right."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    lines = []
    for row in [header, *rows]:
        cells = [str(cell).rjust(width) if name in right else str(cell).ljust(width)
                 for name, cell, width in zip(header, row, widths)]
        lines.append("  ".join(cells).rstrip())
    return lines


def chart_text(chart, run):
    lines = [chart.title + ", in %", f"Run: {run}",
             f"Rows: {chart.row_name}; columns: {chart.column_name}; {chart.bins.words()}.", "", "SUMMARY"]
    header = (chart.row_name, chart.column_name, "series", "count", "least", "median", "greatest",
              "greatest |value| at")
    rows = []
    for row in chart.rows:
        for column in chart.columns:
            for series in chart.series:
                count, least, median, greatest, worst = summary(chart.panel(row, column, series))
                rows.append((row, column, series, count, _signed(least), _signed(median), _signed(greatest), worst))
    lines += fixed_width(header, rows, right=("count", "least", "median", "greatest"))
    labels = chart.bins.labels()
    for series in chart.series:
        for row in chart.rows:
            counts = [chart.bins.counts(value for value, _ in chart.panel(row, column, series))
                      for column in chart.columns]
            held = [index for index in range(len(labels)) if any(column[index] for column in counts)]
            lines += ["", f"BINS of {series} at {chart.row_name} {row}, counts (bins outside those listed hold none)"]
            lines += fixed_width(("bin (%)", *chart.columns),
                                 [(labels[index], *(column[index] for column in counts))
                                  for index in range(held[0], held[-1] + 1)] if held else [],
                                 right=chart.columns)
    return "\n".join(lines) + "\n"


def sinks_text(sinks, run):
    """Every sink row, sorted by |error| from the greatest, the sink named."""
    header = ("case", "class", "corner", "stage", "sink", "sink_cell", "in", "out", "slew_ps", "error_pct",
              "sink_part_pct", "driver_part_pct", "normalised")
    rows = [(sink.case, sink.net_class, sink.corner, sink.stage, sink.sink, sink.sink_cell, sink.input_edge,
             sink.output_edge, f"{sink.input_slew_ps:g}", _signed(sink.error_pct), _signed(sink.sink_part_pct),
             _signed(sink.driver_part_pct), f"{sink.normalised:.3f}")
            for sink in sorted(sinks, key=lambda sink: (-abs(sink.error_pct), sink))]
    lines = ["Playback error per sink, signed: 100 (model - reference) / reference, in %; sorted by |error|, "
             "the greatest first", f"Run: {run}",
             "in, out: input and output edge; normalised: |error| over the larger of 5 % and 2 ps.", ""]
    lines += fixed_width(header, rows, right=("stage", "slew_ps", "error_pct", "sink_part_pct", "driver_part_pct",
                                              "normalised"))
    return "\n".join(lines) + "\n"


# FIGURES

def draw(chart, run, path):
    """The chart as a PNG of fixed size, one small panel per row and column, the run in its footer."""
    edges = chart.bins.edges()
    step = chart.bins.step
    with matplotlib.rc_context(STYLE):
        figure = Figure(figsize=SIZE, dpi=DPI)
        FigureCanvasAgg(figure)
        grid = figure.subplots(len(chart.rows), len(chart.columns), sharex=True, squeeze=False)
        for i, row in enumerate(chart.rows):
            for j, column in enumerate(chart.columns):
                axes = grid[i][j]
                notes = []
                for k, series in enumerate(chart.series):
                    pairs = chart.panel(row, column, series)
                    count, least, median, greatest, _ = summary(pairs)
                    if not count:
                        continue
                    counts = chart.bins.counts(value for value, _ in pairs)
                    colour = COLOURS[k % len(COLOURS)]
                    single = len(chart.series) == 1
                    axes.stairs(counts[1:-1], edges, fill=single, color=colour, alpha=0.8 if single else 1,
                                label=series)
                    # Outer bins, hatched, one bin width beyond each end
                    axes.bar([edges[0] - step / 2, edges[-1] + step / 2], [counts[0], counts[-1]], width=step,
                             color="none", edgecolor=colour, hatch="///", linewidth=0.6)
                    if single:
                        notes.append(f"n {count}, median {median:+.2f}\n{least:+.2f} to {greatest:+.2f}")
                    else:
                        notes.append(f"{series}: median {median:+.2f}\n    {least:+.2f} to {greatest:+.2f}")
                if not notes:
                    notes.append("no values")
                axes.text(0.02, 0.97, "\n".join(notes), transform=axes.transAxes, va="top", ha="left", fontsize=6)
                axes.axvline(0, color="#888888", linewidth=0.5)
                axes.set_xlim(edges[0] - step, edges[-1] + step)
                # Headroom for the notes above the bars
                axes.set_ylim(0, max(1.0, axes.get_ylim()[1]) * (1.4 + 0.6 * len(chart.series)))
                if i == 0:
                    axes.set_title(column)
                if j == 0:
                    axes.set_ylabel(f"{row}\ncount")
                if i == len(chart.rows) - 1:
                    axes.set_xlabel(chart.axis)
        figure.suptitle(chart.title)
        if len(chart.series) > 1:
            figure.legend(*grid[0][0].get_legend_handles_labels(), loc="upper right", frameon=False)
        figure.text(0.01, 0.01, f"Run: {run}. Hatched: values beyond {edges[0]:+g} % and {edges[-1]:+g} %.",
                    fontsize=6)
        figure.subplots_adjust(left=0.07, right=0.99, bottom=0.11, top=0.9, wspace=0.25, hspace=0.35)
        figure.savefig(path, format="png", dpi=DPI, metadata=METADATA)


# WRITING

def write(playback_dir, report_json, out_dir, run):
    """Write the histograms (PNG) and their text tables, the per-sink table and the arcs histogram.

    playback_dir holds <corner>.csv of the playback proof; report_json is signoff's report; run
    names the run that made the data, and every file names it. Returns the files written, in order.
    Every input is read and checked before anything is written.
    """
    if not isinstance(run, str) or not run.strip():
        raise HistogramError("the run that made the data is not named")
    sinks = read_playback(playback_dir)
    arcs = read_arcs(report_json)
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for stem, chart in charts(sinks, arcs):
        picture, table = out / f"{stem}.png", out / f"{stem}.txt"
        draw(chart, run, picture)
        table.write_text(chart_text(chart, run))
        written += [picture, table]
    path = out / "playback_sinks.txt"
    path.write_text(sinks_text(sinks, run))
    written.append(path)
    return written
