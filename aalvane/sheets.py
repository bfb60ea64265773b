"""The prediction and measured sheets: every figure in SI and in the unit that its bench prints."""

import csv
import dataclasses
import io
import math
import os
import re
import tomllib

from aalvane import units
from aalvane.files import read_text, write_text
from aalvane.units import NUMBER, engineering, real, significant

COLUMNS = ("figure", "value_si", "si_unit", "value", "unit", "equation", "corner", "note")

# Both columns carry 4 significant digits, so each may be off by half a
# unit in the fourth digit and they can disagree by up to 1e-3.
AGREEMENT = 2e-3


class SheetError(ValueError):
    pass


@dataclasses.dataclass
class Prediction:
    figure: str
    equation: str
    value: float
    corner: str
    note: str = ""


# figure units, failing with SheetError

def unit_of(figure):
    return units.unit_of(figure, SheetError)


def to_named(figure, si_value):
    return units.to_named(figure, si_value, SheetError)


def from_named(figure, value):
    return units.from_named(figure, value, SheetError)


def signoff_unit(figure):
    return units.signoff_unit(figure, SheetError)


# checks before writing

def line_text(text, where):
    if not isinstance(text, str):
        raise SheetError(f"{where}: must be text, not {text!r}")
    if "\n" in text or "\r" in text:
        raise SheetError(f"{where}: must be one line, not {text!r}")
    return text


def at(corner):
    return f" at corner {corner}" if corner else ""


def check_prediction(prediction):
    if not isinstance(prediction, Prediction):
        raise SheetError(f"not a Prediction: {prediction!r}")
    figure = prediction.figure
    unit_of(figure)
    real(prediction.value, f"figure {figure}, value", SheetError)
    if not line_text(prediction.equation, f"figure {figure}, equation").strip():
        raise SheetError(f"figure {figure}: the equation is empty")
    line_text(prediction.corner, f"figure {figure}, corner")
    line_text(prediction.note, f"figure {figure}, note")


def check_not_predicted(entry):
    if not isinstance(entry, (tuple, list)) or len(entry) != 2:
        raise SheetError(f"a figure not predicted must be (figure, reason), not {entry!r}")
    figure, reason = entry
    unit_of(figure)
    if not line_text(reason, f"figure {figure}, reason").strip():
        raise SheetError(f"figure {figure}: not predicted, and no reason given")


# the two files

def csv_text(predictions, not_predicted):
    out = io.StringIO()
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(COLUMNS)
    for prediction in predictions:
        si_unit, _, unit = unit_of(prediction.figure)
        writer.writerow([
            prediction.figure,
            significant(prediction.value), si_unit,
            significant(to_named(prediction.figure, prediction.value)), unit,
            prediction.equation, prediction.corner, prediction.note,
        ])
    for figure, reason in not_predicted:
        si_unit, _, unit = unit_of(figure)
        writer.writerow([figure, "", si_unit, "", unit, "", "", reason])
    return out.getvalue()


def cell(text):
    return text.replace("|", "\\|")


def markdown_text(variant, predictions, not_predicted):
    lines = [
        f"# Predicted figures of {variant}",
        "",
        "| Figure | Value | SI | Equation | Corner | Note |",
        "|---|---|---|---|---|---|",
    ]
    for prediction in predictions:
        si_unit, _, unit = unit_of(prediction.figure)
        named = significant(to_named(prediction.figure, prediction.value))
        lines.append(
            f"| {prediction.figure} | {named} {unit} | {engineering(prediction.value, si_unit)}"
            f" | `{cell(prediction.equation)}` | {cell(prediction.corner)} | {cell(prediction.note)} |"
        )

    if not_predicted:
        lines += ["", "## Not predicted", ""]
        lines += [f"- {figure}: {reason}" for figure, reason in not_predicted]
    return "\n".join(lines) + "\n"


def write_prediction(folder, variant, predictions, not_predicted):
    if not isinstance(variant, str) or not variant.strip():
        raise SheetError(f"the variant needs a name, not {variant!r}")
    predictions = list(predictions)
    not_predicted = [tuple(entry) if isinstance(entry, list) else entry for entry in not_predicted]

    for prediction in predictions:
        check_prediction(prediction)
    for entry in not_predicted:
        check_not_predicted(entry)
    # one figure may be predicted at several corners (leakage at 27 and 85 C)
    seen = set()
    for prediction in predictions:
        key = (prediction.figure, prediction.corner)
        if key in seen:
            raise SheetError(f"figure {prediction.figure}{at(prediction.corner)}: given twice")
        seen.add(key)
    predicted = {figure for figure, _ in seen}
    for figure, _ in not_predicted:
        if figure in predicted:
            raise SheetError(f"figure {figure}: given twice, predicted and not predicted")
        predicted.add(figure)

    # both texts complete before either file is touched
    table = csv_text(predictions, not_predicted)
    page = markdown_text(variant, predictions, not_predicted)
    write_text(os.path.join(folder, "prediction.csv"), table)
    write_text(os.path.join(folder, "prediction.md"), page)


# reading back

def number_field(text, where):
    if not NUMBER.match(text):
        raise SheetError(f"{where}: not a number: {text!r}")
    value = float(text)
    if not math.isfinite(value):
        raise SheetError(f"{where}: not a finite number: {text!r}")
    return value


def read_row(fields, where):
    row = dict(zip(COLUMNS, fields))
    figure = row["figure"]
    try:
        si_unit, _, unit = unit_of(figure)
    except SheetError as error:
        raise SheetError(f"{where}: {error}") from None
    if row["si_unit"] != si_unit or row["unit"] != unit:
        raise SheetError(
            f"{where}: figure {figure} is in {si_unit} and {unit}, "
            f"not {row['si_unit']!r} and {row['unit']!r}"
        )

    # a figure not predicted
    if row["value_si"] == "" and row["value"] == "":
        if row["equation"] or row["corner"]:
            raise SheetError(f"{where}: figure {figure} has no value but an equation or corner")
        if not row["note"].strip():
            raise SheetError(f"{where}: figure {figure} has no value and no reason")
        return None

    value_si = number_field(row["value_si"], f"{where}, field 'value_si'")
    value = number_field(row["value"], f"{where}, field 'value'")
    expected = to_named(figure, value_si)
    if abs(value - expected) > AGREEMENT * max(abs(value), abs(expected)):
        raise SheetError(
            f"{where}: figure {figure} reads {row['value']} {unit} "
            f"but {row['value_si']} {si_unit}, which is {significant(expected)} {unit}"
        )
    if not row["equation"].strip():
        raise SheetError(f"{where}: figure {figure} has a value but no equation")
    return Prediction(figure, row["equation"], value_si, row["corner"], row["note"])


def read_sheet(path):
    """The predictions, and the figures not predicted as (figure, reason)."""
    text = read_text(path, SheetError)

    reader = csv.reader(io.StringIO(text, newline=""), strict=True)
    predictions, not_predicted = [], []
    figure_line, corner_line, unpredicted_line = {}, {}, {}
    try:
        header = next(reader, None)
        if header is None:
            raise SheetError(f"{path}: line 1: no header")
        for column in COLUMNS:
            if column not in header:
                raise SheetError(f"{path}: line 1: column '{column}' is missing")
        if tuple(header) != COLUMNS:
            raise SheetError(f"{path}: line 1: the columns must be {', '.join(COLUMNS)}, not {', '.join(header)}")

        for fields in reader:
            where = f"{path}: line {reader.line_num}"
            if len(fields) != len(COLUMNS):
                raise SheetError(f"{where}: {len(fields)} fields, not {len(COLUMNS)}")
            if any("\n" in field or "\r" in field for field in fields):
                raise SheetError(f"{where}: a field runs over more than one line")
            prediction = read_row(fields, where)

            # a figure not predicted stands alone, a predicted one once per corner
            figure, corner = fields[0], fields[6]
            if prediction is None:
                earlier = figure_line.get(figure)
            else:
                earlier = corner_line.get((figure, corner), unpredicted_line.get(figure))
            if earlier:
                raise SheetError(f"{where}: figure {figure}{at(corner)} again, first on line {earlier}")
            figure_line.setdefault(figure, reader.line_num)
            if prediction is None:
                unpredicted_line[figure] = reader.line_num
                not_predicted.append((figure, fields[7]))
            else:
                corner_line[(figure, corner)] = reader.line_num
                predictions.append(prediction)
    except csv.Error as error:
        raise SheetError(f"{path}: line {reader.line_num}: garbled: {error}") from None
    return predictions, not_predicted


def read_prediction(path):
    return read_sheet(path)[0]


# the sign-off configuration

@dataclasses.dataclass
class Setup:
    """What the measured sheet needs of a sign-off configuration, with its variables filled in."""
    name: str
    rows: dict      # [[spec]] row: figure
    corners: list
    logs: dict      # [[bench]]: the log that holds its printed lines


def expand(value, names):
    """$name and ${name} from [vars]; other dollar signs stay, as signoff leaves them."""
    return re.sub(r"\$\{(\w+)\}|\$(\w+)", lambda match: str(names.get(match[1] or match[2], match[0])), value)


def read_toml(path):
    text = read_text(path, SheetError)
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SheetError(f"{path}: garbled: {error}") from None


def read_setup(config, variant, root="."):
    """The rows, corners and benches of config and of the files that it includes, for one variant.

    Included paths are taken from root, as signoff takes them from the project folder.
    """
    top = read_toml(os.path.join(root, config))
    names = {**top.get("vars", {}), "variant": variant}
    tables = {"spec": [], "corner": [], "bench": []}
    todo, seen = [config], set()
    while todo:
        path = todo.pop(0)
        if path in seen:
            continue
        seen.add(path)
        data = top if path == config else read_toml(os.path.join(root, path))
        included = data.get("include", [])
        todo += [expand(name, names) for name in ([included] if isinstance(included, str) else included)]
        for key, entries in tables.items():
            entries += [(path, entry) for entry in data.get(key, [])]

    rows = {}
    for path, entry in tables["spec"]:
        name = entry.get("name", "")
        if name in rows:
            raise SheetError(f"{path}: [[spec]] row {name!r} again")
        rows[name] = expand(entry.get("figure", ""), names)
    corners = [str(entry.get("name", "")) for _, entry in tables["corner"]]
    logs = {entry.get("name", ""): "run.log" if "deck" in entry else "command.log" for _, entry in tables["bench"]}
    # signoff names a configuration without a name after its file
    name = expand(top.get("name", os.path.splitext(os.path.basename(config))[0]), names)
    return Setup(name, rows, list(dict.fromkeys(corners)), logs)


# the measured sheet

VALUES_COLUMNS = ("row", "where", "value", "unit", "netlist")
MEASURED_COLUMNS = ("figure", "where", "value_si", "si_unit", "value", "unit", "netlist", "source")


@dataclasses.dataclass
class Measurement:
    figure: str
    where: str
    value: float    # SI
    netlist: str    # as values.csv gives it, empty for a value from a log
    source: str


def read_values(path, setup):
    """Every line of signoff's spec/values.csv as a Measurement, its row named by its figure."""
    text = read_text(path, SheetError)

    reader = csv.reader(io.StringIO(text, newline=""), strict=True)
    measurements = []
    try:
        header = next(reader, None)
        if header is None or tuple(header) != VALUES_COLUMNS:
            raise SheetError(f"{path}: line 1: the columns must be {', '.join(VALUES_COLUMNS)}")
        for fields in reader:
            where = f"{path}: line {reader.line_num}"
            if len(fields) != len(VALUES_COLUMNS):
                raise SheetError(f"{where}: {len(fields)} fields, not {len(VALUES_COLUMNS)}")
            row, place, value, unit, netlist = fields
            figure = setup.rows.get(row)
            if figure is None:
                raise SheetError(f"{where}: the configuration has no [[spec]] row {row!r}")
            if not figure:
                raise SheetError(f"{where}: the [[spec]] row {row} names no figure")
            try:
                expected = signoff_unit(figure)
            except SheetError as error:
                raise SheetError(f"{where}: row {row}: {error}") from None
            if unit != expected:
                raise SheetError(f"{where}: row {row} is in {unit!r}, but its figure {figure} is in {expected}")
            if not place.strip():
                raise SheetError(f"{where}: row {row} says not where it was measured")
            number = number_field(value, f"{where}, field 'value'")
            measurements.append(Measurement(figure, place, from_named(figure, number), netlist, f"{path} line {reader.line_num}"))
    except csv.Error as error:
        raise SheetError(f"{path}: line {reader.line_num}: garbled: {error}") from None
    return measurements


def run_where(folder, corners):
    """signoff's where label of a run folder (tt_temp_85 is 'tt temp=85'), or None for a Monte Carlo sample."""
    if re.search(r"_sample_\d+$", folder):
        return None
    # longest name first, so ss_hot_temp_85 is not read as ss with hot=temp
    for corner in sorted(corners, key=len, reverse=True):
        if folder == corner:
            return corner
        if not folder.startswith(corner + "_"):
            continue
        words = folder[len(corner) + 1:].split("_")
        pairs = list(zip(words[::2], words[1::2]))
        if len(words) % 2 == 0 and all(re.fullmatch(r"[A-Za-z]\w*", name) and NUMBER.match(value) for name, value in pairs):
            return " ".join([corner] + [f"{name}={value}" for name, value in pairs])
    raise SheetError(f"run folder {folder}: not a corner of the configuration ({', '.join(corners)}) or one with conditions")


def log_values(path, figure):
    """[(value in SI, source)] of the lines 'name = number' for this figure; the rest of the log is ngspice's own."""
    name = figure.split(".", 1)[1]
    line_of = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S*)", re.IGNORECASE)
    text = read_text(path, SheetError)
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if match := line_of.match(line):
            value = number_field(match[1], f"{path}: line {number}, {name}")
            found.append((from_named(figure, value), f"{path} line {number}"))
    return found


def read_logs(spec, figure, setup):
    """The figure from the logs of its bench's runs under signoff's spec folder, leaving out the samples."""
    bench = figure.split(".", 1)[0]
    log = setup.logs.get(bench)
    folder = os.path.join(spec, bench)
    if log is None or not os.path.isdir(folder):
        return []
    measurements = []
    for run in sorted(os.listdir(folder)):
        if not os.path.isdir(os.path.join(folder, run)):
            continue
        where = run_where(run, setup.corners)
        if where is None:
            continue
        for value, source in log_values(os.path.join(folder, run, log), figure):
            measurements.append(Measurement(figure, where, value, "", source))
    return measurements


def read_measured(results, setup, figures):
    """values.csv of a sign-off results folder, then the logs for each of these figures that no [[spec]] row names.

    A row that gave no value is not looked up in the logs, because signoff has judged its runs already.
    """
    spec = os.path.join(results, "spec")
    measurements = read_values(os.path.join(spec, "values.csv"), setup)
    named = set(setup.rows.values())
    for figure in dict.fromkeys(figures):
        if figure not in named:
            measurements += read_logs(spec, figure, setup)
    return measurements


def measured_csv_text(measurements, inputs):
    out = io.StringIO()
    out.write(f"# written by aalvane.checks.agreement from {inputs}, do not edit\n")
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(MEASURED_COLUMNS)
    for measurement in measurements:
        si_unit, _, unit = unit_of(measurement.figure)
        writer.writerow([
            measurement.figure, measurement.where,
            f"{measurement.value:.6g}", si_unit,
            f"{to_named(measurement.figure, measurement.value):.6g}", unit,
            measurement.netlist, measurement.source,
        ])
    return out.getvalue()


def write_measured(folder, measurements, inputs, page):
    """measured.csv from the measurements and measured.md from the report's page."""
    # both texts complete before either file is touched
    table = measured_csv_text(measurements, inputs)
    write_text(os.path.join(folder, "measured.csv"), table)
    write_text(os.path.join(folder, "measured.md"), page)
