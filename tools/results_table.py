#!/usr/bin/env python3
"""Types out the results table of a sign-off run (build/signoff/NAME/spec/table.md) with the
source of each figure beside it, as Markdown for the README or reStructuredText for the
datasheet."""
import argparse
import pathlib
import sys
import tomllib

# where each bench's figures come from
SOURCES = {
    "trim": "schematic",
    "access": "schematic",
    "hold": "schematic",
    "delay": "schematic",
    "disturb": "schematic",
    "search": "schematic, RTL through d_cosim",
    "logic": "RTL on the model, Icarus",
    "flow": "routed controller, extracted",
}
MODEL_FIGURES = {"access.model_error_pct": "model against schematic"}


class TableError(Exception):
    pass


def spec_rows(configuration):
    """{about: figure} over the configuration and every file it includes."""
    path = pathlib.Path(configuration)
    data = tomllib.loads(path.read_text())
    rows = {}
    include = data.get("include")
    for included in [include] if isinstance(include, str) else include or []:
        rows.update(spec_rows(included))
    for row in data.get("spec", []):
        rows[row["about"]] = row["figure"]
    return rows


def read_table(path):
    lines = [line for line in pathlib.Path(path).read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise TableError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise TableError(f"{path}: {line!r} has {len(cells)} cells, expected {len(header)}")
        rows.append(dict(zip(header, cells)))
    return header, rows


def with_sources(header, rows, abouts):
    out = []
    for row in rows:
        figure = abouts.get(row["Row"])
        if figure is None:
            raise TableError(f"no row of the configuration reads {row['Row']!r}")
        bench = figure.split(".", 1)[0]
        if bench not in SOURCES:
            raise TableError(f"no source known for the bench {bench}")
        out.append({**row, "Source": MODEL_FIGURES.get(figure, SOURCES[bench])})
    return header + ["Source"], out


def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row[name] for name in header) + " |" for row in rows]
    return "\n".join(lines)


def rst(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + [[row[name] for name in header] for row in rows]:
        lines.append("   * - " + (cells[0] or ".."))
        lines += ["     - " + (cell if cell else "..") for cell in cells[1:]]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="spec/table.md of a sign-off run")
    parser.add_argument("--config", default="signoff/sram16x16.toml")
    parser.add_argument("--format", choices=("md", "rst"), default="md")
    arguments = parser.parse_args()
    try:
        header, rows = with_sources(*read_table(arguments.table), spec_rows(arguments.config))
    except (OSError, TableError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"results table: {error}", file=sys.stderr)
        return 1
    print(markdown(header, rows) if arguments.format == "md" else rst(header, rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
