"""Datasheet table from sign-off runs."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")
BEGIN = "<!-- Specification table: written by scripts/datasheet_table.py, do not edit by hand -->"
END = "<!-- End of the specification table -->"


class TableError(RuntimeError):
    """An input that the table can't be written from."""


def rows_of(configuration):
    """Rows in the order of the configuration and its includes, each with its limit and words."""
    configuration = Path(configuration)
    if not configuration.is_file():
        raise TableError(f"{configuration} is missing")
    data = tomllib.loads(configuration.read_text())
    rows = []
    for include in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        rows += rows_of(Path(include))
    for spec in data.get("spec", []):
        limits = []
        if "min" in spec:
            limits.append(f"{spec['min']:g} or more")
        if "max" in spec:
            limits.append(f"{spec['max']:g} or less")
        rows.append({
            "name": spec["name"],
            "about": spec.get("about", spec["name"]),
            "limit": " and ".join(limits) or "no limit",
            "unit": spec.get("unit", ""),
            "stretch": bool(spec.get("stretch")),
        })
    return rows


def values_of(path):
    """Worst printed figure of each row at each corner: {(row, corner): (text, netlist)}."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    found = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise TableError(f"{path} has no row, where, value and netlist columns")
        for line, record in enumerate(reader, start=2):
            try:
                float(record["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path} line {line}: {record['value']!r} is not a number") from None
            corner = record["where"].split()[0].rstrip(",")
            key = (record["row"], corner)
            found.setdefault(key, []).append((record["value"], record["netlist"]))
    if not found:
        raise TableError(f"{path} holds no figure")
    return found


def cell(values, row, corner):
    entries = values.get((row, corner))
    if not entries:
        return ""
    numbers = sorted(float(text) for text, _ in entries)
    if numbers[0] == numbers[-1]:
        return f"{numbers[0]:.6g}"
    return f"{numbers[0]:.6g} to {numbers[-1]:.6g}"


def table(rows, extracted, schematic):
    head = ["Row", "Limit", "Unit"] + [f"{corner} {kind}" for corner in CORNERS for kind in ("schematic", "extracted")]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for row in rows:
        cells = [row["about"] + (" (stretch)" if row["stretch"] else ""), row["limit"], row["unit"]]
        for corner in CORNERS:
            cells += [cell(schematic, row["name"], corner), cell(extracted, row["name"], corner)]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def replace_section(document, text):
    """The document with the text between the table's markers replaced."""
    pattern = re.compile(re.escape(BEGIN) + r".*?" + re.escape(END), re.S)
    if not pattern.search(document):
        raise TableError("the datasheet has no table markers")
    return pattern.sub(lambda _: f"{BEGIN}\n{text}\n{END}", document)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/oneqt.toml")
    parser.add_argument("--extracted", required=True, help="values.csv of the run on the extracted core")
    parser.add_argument("--schematic", required=True, help="values.csv of the run with --schematic")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    options = parser.parse_args(arguments)
    try:
        rows = rows_of(options.config)
        text = table(rows, values_of(options.extracted), values_of(options.schematic))
        path = Path(options.datasheet)
        if not path.is_file():
            raise TableError(f"{path} is missing")
        path.write_text(replace_section(path.read_text(), text))
    except (TableError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    print(f"datasheet_table: wrote {len(rows)} rows into {options.datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
