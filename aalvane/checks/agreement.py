"""Holds every predicted figure of a variant to its simulated twin from the sign-off run, within 20 %."""

import argparse
import dataclasses
import os
import re
import sys

from aalvane import sheets, units
from aalvane.files import read_text
from aalvane.sheets import SheetError

LIMIT = 0.20
CONFIG = "signoff/frontend.toml"
PENDING = "signoff/pending"
MISS = "aalvane:miss:agreement_"
PICK = re.compile(r"(greatest|least) of (.+?)(?: at (.+))?")


class AgreementError(ValueError):
    pass


@dataclasses.dataclass
class Comparison:
    prediction: sheets.Prediction
    values: list            # every measurement that must agree
    among: int = 0          # measurements the greatest or least was picked from
    shown: sheets.Measurement = None
    difference: float = None
    verdict: str = ""       # agrees, differs or no twin
    why: str = ""
    listed: bool = False

    @property
    def fails(self):
        return self.verdict != "agrees" and not self.listed


@dataclasses.dataclass
class Report:
    variant: str
    comparisons: list
    not_predicted: list
    measurements: list
    problems: list

    @property
    def failures(self):
        return [failure_text(comparison) for comparison in self.comparisons if comparison.fails] + self.problems

    @property
    def open_figures(self):
        return list(dict.fromkeys(comparison.prediction.figure for comparison in self.comparisons if comparison.listed))

    @property
    def verdict(self):
        if self.failures:
            return "AGREEMENT FAIL: " + "; ".join(self.failures)
        if count := len(self.open_figures):
            return f"AGREEMENT OPEN ({count} listed miss{'es' * (count != 1)})"
        return "AGREEMENT PASS"


# comparison

def linear(figure, value):
    """A figure in dB as the ratio it stands for, so that 20 % is 20 % of the gain and not of its dB number."""
    if sheets.unit_of(figure)[0] == "dB":
        return 10 ** (value / 20)
    return value


def difference(figure, predicted, measured):
    """|predicted - measured| / |measured| in SI, on the linear ratio for a figure in dB.

    81.56 dB against 83.58 dB is 0.7925 of the measured gain, so it differs by 20.8 %.
    """
    predicted, measured = linear(figure, predicted), linear(figure, measured)
    if measured == 0:
        return 0.0 if predicted == 0 else float("inf")
    return abs(predicted - measured) / abs(measured)


def select(prediction, measurements, corners):
    """(the measurements that must agree, how many the pick was made from, why there are none).

    The corner is a where label as values.csv writes it, 'all' for every plain corner, or
    'greatest of tt ss ff sf fs [at temp=85]' (or least). 'all' and a pick need a value at each
    corner that they name, because a greatest of fewer corners is not the figure predicted.
    """
    mine = [measurement for measurement in measurements if measurement.figure == prediction.figure]
    if not mine:
        return [], 0, "not measured"
    corner = prediction.corner
    pick = PICK.fullmatch(corner)
    if corner == "all":
        labels = corners
    elif pick:
        names = pick[2].split()
        if unknown := [name for name in names if name not in corners]:
            return [], 0, f"the configuration has no corner {', '.join(unknown)}"
        labels = [f"{name} {pick[3]}" if pick[3] else name for name in names]
    else:
        found = [measurement for measurement in mine if measurement.where == corner]
        return found, len(found), "" if found else f"nothing measured at {corner!r}"

    if missing := [label for label in labels if not any(measurement.where == label for measurement in mine)]:
        return [], 0, f"nothing measured at {', '.join(missing)}"
    found = [measurement for measurement in mine if measurement.where in labels]
    if pick:
        choose = max if pick[1] == "greatest" else min
        return [choose(found, key=lambda measurement: measurement.value)], len(found), ""
    return found, len(found), ""


def compare(prediction, measurements, corners):
    values, among, why = select(prediction, measurements, corners)
    if not values:
        return Comparison(prediction, [], verdict="no twin", why=why)
    differences = [difference(prediction.figure, prediction.value, measurement.value) for measurement in values]
    farthest = max(range(len(values)), key=lambda index: differences[index])
    verdict = "agrees" if differences[farthest] <= LIMIT else "differs"
    return Comparison(prediction, values, among, values[farthest], differences[farthest], verdict)


# listed misses

def miss_key(variant, figure):
    return f"{MISS}{variant}_{figure.replace('.', '_')}"


def read_pending(path, variant):
    """{key: reason} of the agreement rows of this variant in signoff/pending."""
    text = read_text(path, AgreementError)
    listed = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split(None, 1)
        if not words or not words[0].startswith(MISS):
            continue
        key, reason = words[0], words[1].strip() if len(words) > 1 else ""
        where = f"{path}: line {number}"
        if "*" in key:
            raise AgreementError(f"{where}: {key}: an agreement miss is listed one figure a row, without *")
        if not key.startswith(f"{MISS}{variant}_"):
            continue
        if len(reason.split()) < 3:
            raise AgreementError(f"{where}: {key} needs its reason, in three words or more")
        if key in listed:
            raise AgreementError(f"{where}: {key} again")
        listed[key] = reason
    return listed


def judge(variant, predictions, not_predicted, measurements, corners, listed):
    comparisons = [compare(prediction, measurements, corners) for prediction in predictions]
    failing = {comparison.prediction.figure for comparison in comparisons if comparison.verdict != "agrees"}
    for comparison in comparisons:
        comparison.listed = comparison.verdict != "agrees" and miss_key(variant, comparison.prediction.figure) in listed

    # as in signoff, a row under which nothing fails must go
    predicted = [prediction.figure for prediction in predictions]
    figures = {miss_key(variant, figure): figure for figure in predicted + [figure for figure, _ in not_predicted]}
    problems = []
    for key in listed:
        figure = figures.get(key)
        if figure is None:
            problems.append(f"{key} names no figure of the {variant} sheet")
        elif figure not in failing:
            state = "agrees" if figure in predicted else "is not predicted"
            problems.append(f"{key}: {figure} {state}, so the row must be removed")
    return Report(variant, comparisons, not_predicted, measurements, problems)


# report

def quantity(figure, value):
    return units.engineering(value, sheets.unit_of(figure)[0])


def percent(value):
    return "" if value is None else f"{value * 100:.1f} %"


def failure_text(comparison):
    prediction = comparison.prediction
    if comparison.verdict == "no twin":
        return f"{prediction.figure} at {prediction.corner or 'no corner'} has no simulated twin ({comparison.why})"
    return f"{prediction.figure} at {prediction.corner} differs by {percent(comparison.difference)}"


def verdict_word(comparison):
    return f"open ({comparison.verdict})" if comparison.listed else comparison.verdict


def measured_text(comparison):
    if not comparison.values:
        return f"none: {comparison.why}"
    shown = comparison.shown
    text = f"{quantity(shown.figure, shown.value)} at {shown.where}"
    if len(comparison.values) > 1:
        text += f" (farthest of {len(comparison.values)})"
    elif comparison.among > 1:
        text += f" ({PICK.fullmatch(comparison.prediction.corner)[1]} of {comparison.among})"
    return text


def summary(figure, measurements):
    """A figure's measured values in one phrase: the one value, or the least and the greatest."""
    mine = [measurement for measurement in measurements if measurement.figure == figure]
    if not mine:
        return "not measured"
    if len(mine) == 1:
        return f"{quantity(figure, mine[0].value)} at {mine[0].where}"
    least = min(mine, key=lambda measurement: measurement.value)
    greatest = max(mine, key=lambda measurement: measurement.value)
    return (f"{quantity(figure, least.value)} at {least.where} to "
            f"{quantity(figure, greatest.value)} at {greatest.where}, {len(mine)} values")


def page(report, inputs):
    cell = sheets.cell
    lines = [
        f"# Predicted and measured figures of {report.variant}",
        "",
        f"Written by aalvane.checks.agreement from {inputs}.",
        "",
        f"Every predicted figure must agree with its simulated twin within {LIMIT * 100:g} % of the measured value. "
        "A figure in dB is compared as the gain it stands for, and where several values fall under one "
        "prediction each must agree, so the farthest is shown.",
        "",
        "| Figure | Corner | Equation | Predicted | Measured | Difference | Verdict |",
        "|---|---|---|---|---|---|---|",
    ]
    for comparison in report.comparisons:
        prediction = comparison.prediction
        lines.append(
            f"| {prediction.figure} | {cell(prediction.corner)} | `{cell(prediction.equation)}`"
            f" | {quantity(prediction.figure, prediction.value)} | {cell(measured_text(comparison))}"
            f" | {percent(comparison.difference)} | {verdict_word(comparison)} |"
        )
    lines += ["", f"Verdict: {report.verdict}"]

    if report.not_predicted:
        lines += ["", "## Not predicted", "", "| Figure | Reason | Measured |", "|---|---|---|"]
        for figure, reason in report.not_predicted:
            lines.append(f"| {figure} | {cell(reason)} | {cell(summary(figure, report.measurements))} |")

    on_sheet = {comparison.prediction.figure for comparison in report.comparisons} | {figure for figure, _ in report.not_predicted}
    measured = dict.fromkeys(measurement.figure for measurement in report.measurements)
    if others := [figure for figure in measured if figure not in on_sheet]:
        lines += ["", "## Measured, not on the prediction sheet", ""]
        lines += [f"- {figure}: {summary(figure, report.measurements)}" for figure in others]
    return "\n".join(lines) + "\n"


def table(report):
    rows = [("Figure", "Corner", "Predicted", "Measured", "Difference", "Verdict")]
    for comparison in report.comparisons:
        prediction = comparison.prediction
        rows.append((prediction.figure, prediction.corner, quantity(prediction.figure, prediction.value),
                     measured_text(comparison), percent(comparison.difference), verdict_word(comparison)))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines = ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    if report.not_predicted:
        lines.append("not predicted: " + ", ".join(figure for figure, _ in report.not_predicted))
    return "\n".join(lines)


# the check of one variant

def check(variant, root="."):
    """Reads the variant's sheet, sign-off results and listed misses; writes measured.csv and measured.md."""
    if not re.fullmatch(r"\w+", variant):
        raise AgreementError(f"{variant!r} is not a variant name")

    def place(path):
        return os.path.normpath(os.path.join(root, path))

    setup = sheets.read_setup(CONFIG, variant, root)
    prediction = f"build/{variant}/prediction.csv"
    results = f"build/signoff/{setup.name}"
    predictions, not_predicted = sheets.read_sheet(place(prediction))
    figures = [prediction.figure for prediction in predictions] + [figure for figure, _ in not_predicted]
    measurements = sheets.read_measured(place(results), setup, figures)
    for measurement in measurements:
        measurement.source = results + measurement.source.removeprefix(place(results))
    listed = read_pending(place(PENDING), variant)
    report = judge(variant, predictions, not_predicted, measurements, setup.corners, listed)

    named = set(setup.rows.values())
    logged = list(dict.fromkeys(measurement.figure for measurement in measurements if measurement.figure not in named))
    inputs = f"{prediction}, {results}/spec/values.csv"
    if logged:
        inputs += f", the run logs under {results}/spec for {', '.join(logged)}"
    inputs += f" and {PENDING}"
    sheets.write_measured(place(f"build/{variant}"), measurements, inputs, page(report, inputs))
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hold a variant's prediction sheet to its sign-off run within 20 %.")
    parser.add_argument("variant", help="beam_loss or area_monitor")
    parser.add_argument("--root", default=".", help="the project folder")
    args = parser.parse_args(argv)
    try:
        report = check(args.variant, args.root)
    except (SheetError, AgreementError) as error:
        print(f"AGREEMENT ERROR: {error}", file=sys.stderr)
        return 2
    print(table(report))
    print(report.verdict)
    return 1 if report.failures else 0


if __name__ == "__main__":
    sys.exit(main())
