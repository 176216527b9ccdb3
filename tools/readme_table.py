"""Write the README's table of results from signoff's spec/table.md (generated; do not edit the
table by hand). Usage: TABLE_MD README_MD [RUN]. RUN names the command whose report it was.

Each row says which bench gave its figure and whether that figure is from the schematic or the
model (the specification's own 'about' text says which)."""

import re
import sys
import tomllib
from pathlib import Path

BEGIN, END = "<!-- results:begin (tools/readme_table.py) -->", "<!-- results:end -->"


def main(table_md, readme, run="signoff run signoff/pennant.toml"):
    lines = [line for line in Path(table_md).read_text().split("\n") if line.startswith("|")][2:]
    if not lines:
        raise SystemExit(f"{table_md}: no rows")
    specs = tomllib.loads(Path("signoff/pennant.limits.toml").read_text())["spec"]
    by_about = {spec["about"]: spec for spec in specs}
    out = [f"Figures from `{run}` (its spec/table.md); 'not measured' rows stand in signoff/pending.", "",
           "| Row | Figure (bench) | Limit | Worst | Where | Status | Kind |", "|---|---|---|---|---|---|---|"]
    for line in lines:
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        about, limit, worst, unit, where, _, _, status = cells
        spec = by_about.get(about.replace("\\|", "|"))
        if spec is None:
            raise SystemExit(f"{table_md}: a row with no specification entry: {about}")
        kind = "model" if "(model" in about else "schematic" if "schematic" in about else "logic"
        value = f"{worst} {unit}".strip() if worst else "-"
        out.append(f"| {spec['name']} | {spec['figure']} | {limit} | {value} | {where or '-'} | {status} | {kind} |")
    text = Path(readme).read_text()
    if BEGIN not in text or END not in text:
        raise SystemExit(f"{readme} has no results markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    Path(readme).write_text(head + BEGIN + "\n" + "\n".join(out) + "\n" + END + tail)


if __name__ == "__main__":
    main(*sys.argv[1:4])
