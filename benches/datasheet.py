import csv
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEMPLATE = os.path.join(ROOT, "doc", "datasheet_template.md")
DATASHEET = os.path.join(ROOT, "doc", "datasheet.md")
CONFIGS = ["signoff/malup.toml", "signoff/malup_core.toml"]
CROSSING_RUNS = ["limit_crossings", "unloaded_crossing"]     # folders that make crossings leaves

# what each bench simulates
SOURCES = {
    "convert": "macro, extracted core",
    "startup": "macro, extracted core",
    "oscillator": "macro, extracted core",
    "restart": "macro, extracted core",
    "return": "macro, extracted core",
    "limit": "limit, schematic",
    "model": "model against the macro, extracted core",
    "pump": "core alone, extracted",
}


class DatasheetError(Exception):
    pass


# ROWS AND FIGURES

def rows(config):
    """Every [[spec]] row of a configuration and of the files it includes, in order."""
    path = os.path.join(ROOT, config)
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such configuration")
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    found = []
    if "include" in data:
        found += rows(data["include"])
    return found + data.get("spec", [])


def values(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no figures of a sign-off run")
    found = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            try:
                found.setdefault(row["row"], []).append((row["where"], float(row["value"]), row["unit"]))
            except (KeyError, ValueError):
                raise DatasheetError(f"{path}: unparsed line {row}") from None
    return found


def crossing_figures(folder):
    """The figures of the crossing runs of the output limit, which make crossings leaves in folder."""
    found = {}
    for name in CROSSING_RUNS:
        found.update(values(os.path.join(folder, name, "spec", "values.csv")))
    return found


def number(value):
    return f"{value:.4g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {number(row['min'])}")
    if "max" in row:
        parts.append(f"at most {number(row['max'])}")
    return " and ".join(parts) + f" {row.get('unit', '')}".rstrip()


def worst(row, figures):
    """The figure furthest on the wrong side of the limit, or nearest to it when all are inside."""
    def margin(item):
        value = item[1]
        sides = []
        if "min" in row:
            sides.append(value - row["min"])
        if "max" in row:
            sides.append(row["max"] - value)
        return min(sides) if sides else 0.0
    return min(figures, key=margin), all(margin(item) >= 0 for item in figures)


def point_text(point):
    def each(name):
        value = point[name]
        return value if isinstance(value, list) else [value]

    parts = []
    if "vdd" in point:
        parts.append("Vin " + " and ".join(f"{vdd:.2f}" for vdd in each("vdd")) + " V")
    if "iload" in point:
        parts.append(" and ".join("unloaded" if load == 0 else f"{load * 1e9:g} nA" for load in each("iload")))
    if "temp" in point:
        parts.append(" and ".join(f"{temp:g}" for temp in each("temp")) + " C")
    return ", ".join(parts)


def what(row, earlier):
    """The row's own description, or that of the row it varies (the longest name it starts with)."""
    if row.get("about"):
        return row["about"]
    stems = [name for name in earlier if row["name"].startswith(name + "_")]
    if not stems:
        return row.get("reason", "")
    details = [point_text(row.get("at", {}))]
    if row.get("samples"):
        details.append(f"{row['samples']} mismatch samples")
    return f"{earlier[max(stems, key=len)]} ({', '.join(detail for detail in details if detail)})"


def spec_table(configs_figures):
    lines = ["| Row | What | Limit | Result | Worst at | Source | Status |", "|---|---|---|---|---|---|---|"]
    earlier = {}
    for row, figures in configs_figures:
        bench = row["figure"].split(".")[0]
        description = what(row, earlier)
        if row.get("about"):
            earlier[row["name"]] = row["about"]
        if not figures:
            lines.append(f"| {row['name']} | {description} | {limit_text(row)} | not measured | | "
                         f"{SOURCES.get(bench, bench)} | unmet |")
            continue
        (where, _, unit), met = worst(row, figures)
        low, high = min(item[1] for item in figures), max(item[1] for item in figures)
        result = number(low) if low == high else f"{number(low)} to {number(high)}"
        result += f" {unit}".rstrip()
        if row.get("samples"):
            result += f" over {row['samples']} samples"
        status = "met" if met else ("unmet, out of reach" if row.get("out_of_reach") else "unmet")
        if row.get("stretch"):
            status = f"stretch, {'met' if met else 'unmet'}"
        lines.append(f"| {row['name']} | {description} | {limit_text(row)} | {result} | "
                     f"{where} | {SOURCES.get(bench, bench)} | {status} |")
    return lines


def point_table(figures, names, heading):
    """One line a point for the given rows, side by side."""
    points = {}
    for name in names:
        for where, value, unit in figures.get(name, []):
            points.setdefault(where, {})[name] = f"{number(value)} {unit}"
    lines = ["| Point | " + " | ".join(heading) + " |", "|---|" + "---|" * len(names)]
    for where in sorted(points):
        lines.append(f"| {where} | " + " | ".join(points[where].get(name, "") for name in names) + " |")
    return lines


def model_table(run):
    names = ["vout_error_mv", "model_vout", "macro_vout", "model_freq_khz", "macro_freq_khz", "alpha",
             "switch_drop_mv", "switch_resistance_kohm", "switch_slope_mv", "stage_resistance_kohm", "flying_pf",
             "reservoir_pf", "upper_v", "lower_v", "pin_low_v", "pump_fit_error_mv"]
    folder = os.path.join(run, "spec", "model")
    if not os.path.isdir(folder):
        raise DatasheetError(f"{folder}: the run has no model bench")
    corners = {}
    for point in sorted(os.listdir(folder)):
        log = os.path.join(folder, point, "command.log")
        if not os.path.isfile(log):
            raise DatasheetError(f"{log}: no output of the model bench")
        printed = dict(re.findall(r"^(\w+) = (\S+)$", open(log).read(), re.M))
        corners[point.split("_iload")[0]] = printed
    lines = ["| Figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for name in names:
        lines.append(f"| {name} | " + " | ".join(corners[corner].get(name, "") for corner in corners) + " |")
    return lines


def main():
    if len(sys.argv) != 5:
        print("usage: python benches/datasheet.py MALUP_RUN CORE_RUN CROSSINGS 'the run that made them'",
              file=sys.stderr)
        sys.exit(2)
    malup_run, core_run, crossings, label = sys.argv[1:]
    try:
        figures = values(os.path.join(malup_run, "spec", "values.csv"))
        figures.update(values(os.path.join(core_run, "spec", "values.csv")))
        crossing = crossing_figures(crossings)
        every = [(row, figures.get(row["name"], [])) for config in CONFIGS for row in rows(config)]
        tables = {
            "run": label,
            "spec_table": "\n".join(spec_table(every)),
            "limit_table": "\n".join(point_table(figures, ["limit_upper", "limit_hysteresis", "limit_current"],
                                                 ["Upper threshold", "Hysteresis", "Own current"])),
            "vout_max_table": "\n".join(point_table(figures, ["vout_max_unloaded"], ["Highest vout"])),
            "crossing_limit_table": "\n".join(point_table(
                crossing, ["limit_upper_crossing", "limit_hysteresis", "limit_current"],
                ["Upper threshold", "Hysteresis", "Own current"])),
            "crossing_vout_table": "\n".join(point_table(crossing, ["vout_max_unloaded_crossing"], ["Highest vout"])),
            "voltage_table": "\n".join(point_table(
                figures, ["gate_oxide_startup", "drain_source_startup", "gate_oxide_restart", "drain_source_restart",
                          "gate_oxide_return_step", "drain_source_return_step"],
                ["Gate, start-up", "Drain, start-up", "Gate, restart", "Drain, restart", "Gate, return",
                 "Drain, return"])),
            "model_table": "\n".join(model_table(malup_run)),
        }
        template = open(TEMPLATE).read()
        missing = sorted(set(re.findall(r"\{(\w+)\}", template)) - set(tables))
        if missing:
            raise DatasheetError(f"{TEMPLATE}: no table for {missing}")
        with open(DATASHEET, "w") as handle:
            handle.write(template.format(**tables))
    except (DatasheetError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"wrote {DATASHEET}")


if __name__ == "__main__":
    main()
