"""ATIL crossings table."""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib

CONFIG = "benches/crossings.toml"
ROW_FILES = ("signoff/atil.limits.toml", "signoff/atil.toml")
OUT = "doc/crossings.rst"
BUILD = "build/crossings"

# Figures shown besides those that a row judges. The stage and isum benches
# have rows at tt alone, so without these their tables would be empty.
SHOWN = {
    "gain": ["gain_db"],
    "limiter": ["flat_db", "phase_var_deg"],
    "stage": ["gain_db", "amp_db", "limit_v", "gmid", "bw_mhz"],
    "bias": ["inb_copy_ua", "vcm_v", "fs_us", "idd_pd_ua"],
    "startup": ["settle_us", "ibias_ua"],
    "isum": ["isum_ua_1v2", "isum_spread_ua"],
    "rssi_block": ["rssi_1mv_v", "slope_mv_per_ua", "settle_us", "ripple_mv"],
    "rssi_loop": ["pm_deg", "ugf_mhz"],
    "supply": ["active_ma", "pd_ua"],
}

# Benches that bias their block from stand-ins set for 27 C
STAND_INS = {
    "stage": ("The bench feeds NB from a fixed 10 uA stand-in, not the PTAT bias, so the stage "
              "gain here falls with temperature where the chain's does not."),
    "isum": ("The bench holds the bias lines and ISUM with fixed stand-ins, so its figures "
             "show the rectifiers alone."),
    "rssi_block": ("The bench feeds NR, NC and the summed current from fixed stand-ins, so its "
                   "figures show the amplifier and filter alone."),
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"
FIGURE = re.compile(rf"^(\w+)=({NUMBER})(?:\.\.({NUMBER}))?$")
TRAILERS = ("Not a sign-off", "row ", "note:")


class CrossingError(ValueError):
    """Output or configuration that the crossings table cannot use."""


def load_config(path):
    """Corners and bench names of the crossings configuration."""
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"cannot read {path}: {error}") from error
    corners = config.get("corner", [])
    benches = [bench["name"] for bench in config.get("bench", [])]
    if not corners or not benches:
        raise CrossingError(f"{path} defines no corner or no bench")
    for corner in corners:
        missing = {"name", "process", "vdd", "temp"} - set(corner)
        if missing:
            raise CrossingError(f"{path}: corner {corner.get('name')} lacks {sorted(missing)}")
    return corners, benches


def load_rows(paths):
    """Rows that hold at every corner, by figure."""
    rows = {}
    for path in paths:
        try:
            with open(path, "rb") as handle:
                specs = tomllib.load(handle).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CrossingError(f"cannot read {path}: {error}") from error
        for spec in specs:
            if any(key in spec for key in ("corners", "samples", "at")) or spec.get("stretch"):
                continue
            rows.setdefault(spec["figure"], []).append(spec)
    return rows


def parse_figures(text):
    """Figures of one run line, or None when the line is not a list of figures."""
    figures = {}
    for item in text.split(", "):
        match = FIGURE.match(item.strip())
        if not match:
            return None
        low = float(match.group(2))
        high = float(match.group(3)) if match.group(3) else low
        figures[match.group(1)] = (low, high)
    return figures or None


def parse_sim(text, benches, corners):
    """Results of a signoff sim run.

    Returns (results, view, unparsed). results maps (bench, corner) to a dict of
    figures or to the error text of that run. A run that printed nothing is absent.
    """
    results, unparsed, view = {}, [], None
    names = {corner["name"] for corner in corners}
    pattern = re.compile(r"^(\w+) ([\w.-]+): (.*)$")
    for line in text.splitlines():
        line = line.rstrip()
        if not line:
            continue
        match = pattern.match(line)
        if match and match.group(1) in benches and match.group(2) in names:
            key = (match.group(1), match.group(2))
            figures = parse_figures(match.group(3))
            results[key] = figures if figures is not None else match.group(3).strip()
            continue
        if line.startswith("Not a sign-off"):
            view = "schematic" if "Schematic of" in line else line.split(".", 1)[1].split(";")[0].strip()
            continue
        if line.startswith(TRAILERS):
            continue
        unparsed.append(line)
    return results, view, unparsed


def judge(value, spec):
    """Whether a figure (low, high) meets a row, with the limit in words."""
    low, high = value
    words, ok = [], True
    if not (math.isfinite(low) and math.isfinite(high)):
        ok = False
    if "min" in spec:
        words.append(f"at least {spec['min']:g}")
        ok = ok and low >= spec["min"]
    if "max" in spec:
        words.append(f"at most {spec['max']:g}")
        ok = ok and high <= spec["max"]
    return ok, " and ".join(words)


def evaluate(results, benches, corners, rows):
    """Table cells and the list of failures."""
    tables, failures = {}, []
    for bench in benches:
        judged = [name.split(".", 1)[1] for name in rows if name.split(".", 1)[0] == bench]
        columns = list(dict.fromkeys(judged + SHOWN.get(bench, [])))
        body = []
        for corner in corners:
            run = results.get((bench, corner["name"]))
            if run is None:
                failures.append(f"{bench} at {corner['name']}: the run printed nothing")
                body.append((corner, None, "no result"))
                continue
            if isinstance(run, str):
                failures.append(f"{bench} at {corner['name']}: the run failed ({run})")
                body.append((corner, None, f"run failed: {run}"))
                continue
            cells = []
            for name in columns:
                if name not in run:
                    cells.append("missing")
                    if name in judged:
                        failures.append(f"{bench}.{name} at {corner['name']}: figure missing")
                    continue
                low, high = run[name]
                shown = f"{low:.5g}" if low == high else f"{low:.5g} to {high:.5g}"
                text = shown
                for spec in rows.get(f"{bench}.{name}", []):
                    ok, limit = judge(run[name], spec)
                    if not ok:
                        text += f" (missed, {limit})"
                        failures.append(f"{bench}.{name} = {shown} at {corner['name']}: "
                                        f"row {spec['name']} needs {limit}")
                cells.append(text)
            body.append((corner, cells, None))
        tables[bench] = (columns, body)
    return tables, failures


def corner_words(corner):
    passives = corner.get("res", "typ")
    if corner.get("cap", passives) != passives:
        passives += "/" + corner.get("cap", "typ")
    return [corner["name"], corner["process"], passives, f"{corner['temp']:g} C", f"{corner['vdd']:g} V"]


def grid(header, rows):
    """An RST grid table."""
    rows = [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[i]) for row in [header] + rows) for i in range(len(header))]
    line = "+" + "+".join("-" * (w + 2) for w in widths) + "+"

    def fmt(row):
        return "|" + "|".join(f" {cell:<{w}} " for cell, w in zip(row, widths)) + "|"

    out = [line, fmt(header), line.replace("-", "=")]
    for row in rows:
        out += [fmt(row), line]
    return "\n".join(out)


def render(corners, benches, tables, failures, view, unparsed, command):
    """Text of doc/crossings.rst."""
    view = view or "unknown (signoff sim did not name it)"
    lines = [
        ".. Generated by atil/crossings.py (make crossings). Do not edit by hand.",
        "",
        "Crossings",
        "=========",
        "",
        "This file is generated by ``python3 -m atil.crossings``, which ``make crossings``",
        f"runs, from the corners and benches of {CONFIG}. Each bench runs once at each",
        "crossing of process, passives, temperature and supply that the specification's",
        "ranges allow and the locked corners leave out. The command was:",
        "",
        f"   ``{command}``",
        "",
        f"Every figure comes from the {view} view. A figure is judged against the rows of",
        f"{' and '.join(ROW_FILES)} that hold at every corner. Rows set for one corner",
        "only are not judged here, and their figures are shown without a verdict.",
        "",
        "Corners",
        "-------",
        "",
        grid(["corner", "process", "res/cap", "temperature", "supply"], [corner_words(c) for c in corners]),
        "",
        "Failures",
        "--------",
        "",
    ]
    if failures or unparsed:
        lines += [f"- {failure}" for failure in failures]
        lines += [f"- output line not understood: ``{line}``" for line in unparsed]
    else:
        lines.append("Every run finished and every judged figure met its row.")
    lines.append("")
    for bench in benches:
        columns, body = tables[bench]
        title = f"Bench {bench}"
        lines += [title, "-" * len(title), ""]
        if bench in STAND_INS:
            lines += [STAND_INS[bench], ""]
        rows = []
        for corner, cells, error in body:
            words = corner_words(corner)
            rows.append(words + ([error] + [""] * (len(columns) - 1) if cells is None else cells))
        lines += [grid(["corner", "process", "res/cap", "temperature", "supply"] + columns, rows), ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the crossings and write their table.")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--build", default=BUILD)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--bench", action="append", help="run this bench only (repeatable)")
    args = parser.parse_args(argv)

    # read corners, benches and rows
    corners, benches = load_config(args.config)
    if args.bench:
        benches = [bench for bench in benches if bench in args.bench]
    rows = load_rows(ROW_FILES)

    # run every bench at every crossing
    command = ["signoff", "sim", args.config, *benches, "--corner", ",".join(c["name"] for c in corners),
               "-j", str(args.jobs), "--out", args.build]
    print("crossings: " + " ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    os.makedirs(args.build, exist_ok=True)
    with open(os.path.join(args.build, "sim.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode not in (0, 1):
        print(result.stdout + result.stderr, file=sys.stderr)
        raise CrossingError(f"signoff sim stopped with exit {result.returncode}")

    # judge and write the table
    results, view, unparsed = parse_sim(result.stdout, benches, corners)
    tables, failures = evaluate(results, benches, corners, rows)
    text = render(corners, benches, tables, failures, view, unparsed, " ".join(command))
    with open(args.out, "w") as handle:
        handle.write(text + "\n")
    print(f"crossings: {len(results)} runs, {len(failures) + len(unparsed)} failures, written to {args.out}")
    return 1 if failures or unparsed else 0


if __name__ == "__main__":
    sys.exit(main())
