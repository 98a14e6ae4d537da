"""Table of the crossed-corner runs, each figure beside its row's limit and signoff's verdict."""

import pathlib
import re
import sys
import tomllib

CONFIGS = (pathlib.Path("signoff/rodeye_pair.limits.toml"), pathlib.Path("signoff/rodeye_pair.toml"))


def limit_text(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    if "min" in row and "max" in row:
        text = f"{row['min']} to {row['max']}{unit}"
    elif "min" in row:
        text = f"at least {row['min']}{unit}"
    elif "max" in row:
        text = f"at most {row['max']}{unit}"
    else:
        text = "reported"
    units = {"temp": "C", "vdd": "V"}
    for name, value in row.get("at", {}).items():
        text += f", at {value} {units[name]}" if name in units else f", at {name}={value}"
    return text


def rows_by_figure():
    rows = {}
    specs = [row for config in CONFIGS for row in tomllib.loads(config.read_text()).get("spec", [])]
    for row in specs:
        # Rows with samples are left out at --samples 0, and rows for fewer corners name none of these
        if "samples" in row or "corners" in row:
            continue
        rows.setdefault(row["figure"], []).append(row)
    return rows


def read_run(path, bench):
    """Figures and row verdicts that signoff printed, or the reason the run gave none."""
    figures, verdicts, reason = {}, {}, "no output"
    if not path.exists():
        return figures, verdicts, reason
    for line in path.read_text().splitlines():
        if line.startswith(bench + " ") and ": " in line:
            reason = line.split(": ", 1)[1]
            for name, value in re.findall(r"(\w+)=([^,\s]+)", reason):
                low, _, high = value.partition("..")
                figures[name] = low if not high or low == high else f"{low} to {high}"
        match = re.match(r"row (\w+), ([^:]+?)(?: on the \w+)?:", line)
        if match:
            verdicts[match.group(1)] = match.group(2)
    return figures, verdicts, reason


def main():
    runs = pathlib.Path(sys.argv[1])
    wanted = sys.argv[2:]
    cases = [line.split() for line in (runs / "cases").read_text().splitlines() if line.strip()]
    rows = rows_by_figure()

    print("# Short benches at crossed corners\n")
    print("Each cell is one run of `signoff sim CONFIG BENCH --corner CORNER --samples 0 "
          f"--at vdd=VDD --at temp=TEMP --out {runs}/CASE/BENCH`, which simulates the core as "
          "extracted from its layout and the other blocks as schematics.\n")
    print("| Case | Configuration | Corner | Supply | Temperature |")
    print("|---|---|---|---|---|")
    for case, config, corner, vdd, temp in cases:
        print(f"| {case} | {config} | {corner} | {vdd} V | {temp} C |")
    print()

    runs_read = {}
    failed = []
    header = ["Figure", "Row", "Limit"] + [case[0] for case in cases]
    print("| " + " | ".join(header) + " |")
    print("|" + "---|" * len(header))
    for figure in wanted:
        bench, name = figure.split(".")
        applying = rows.get(figure, [])
        cells = []
        for case in cases:
            key = (case[0], bench)
            if key not in runs_read:
                runs_read[key] = read_run(runs / case[0] / f"{bench}.out", bench)
            figures, verdicts, reason = runs_read[key]
            if name not in figures:
                cells.append("failed")
                failed.append((case[0], bench, reason))
                continue
            marks = [verdicts.get(row["name"], "no verdict") for row in applying]
            cells.append(figures[name] + "".join(f", {mark}" for mark in marks))
        row_names = ", ".join(row["name"] for row in applying) or "none"
        limits = ", ".join(limit_text(row) for row in applying) or ""
        print(f"| {figure} | {row_names} | {limits} | " + " | ".join(cells) + " |")

    print("\nThe levels bench sets its own temperatures (0, 27 and 70 C), so there only the "
          "process, supply and capacitors follow the case.")
    if failed:
        print("\nRuns that gave no figure:\n")
        for case, bench, reason in dict.fromkeys(failed):
            print(f"- {case}, {bench}: {reason}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
