"""Writes doc/crossings.rst from the run folders that `make crossings` leaves.

Usage: python3 doc/crossings_table.py crossings/modulator.toml build/crossings [--rst FILE] [--csv FILE]

Every figure is judged against each row of signoff/modulator.toml (and the files it includes) that
names it, whatever corners that row is signed off at. The script exits 1 when a run is missing,
failed, printed a line it cannot read, or left out a figure that a row needs. A missed row is
reported, but is not a failure of the script.
"""

import argparse
import csv
import re
import sys
import textwrap
import time
import tomllib
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
NOT_RUN = ["dc", "power", "dwa_cosim"]
BLOCKS = {
    "loop1": "bias, ota1 and cmfb",
    "loop2": "ota2",
    "loop_adder": "ota_adder",
    "ota_op": "headroom of ota1, ota2 and ota_adder",
    "switch": "switch_boot",
    "quantizer": "comparator and ladder",
    "clocks": "clock_phases",
    "settling": "integrator1 with dac_driver",
}


def read_tree(path):
    if not path.exists():
        return None
    lines = path.read_text().split("\n")
    if not re.fullmatch(r"[0-9a-f]{40}", lines[0].strip()):
        raise SystemExit(f"{path} does not start with a commit")
    files = dict(reversed(line.split(" ", 1)) for line in lines[1:] if line.strip())
    return lines[0].strip(), files


def tree_words(build):
    start, end = read_tree(build / "tree_start.txt"), read_tree(build / "tree_end.txt")
    if start is None or end is None:
        return ["The state of the working tree was not recorded for these runs."]
    commit, changed = start
    words = [f"The runs started on commit {commit[:7]}"]
    if changed:
        words[0] += " with uncommitted changes to " + ", ".join(f"``{name}``" for name in changed) + "."
    else:
        words[0] += " with no uncommitted changes to tracked files."
    moved = sorted(name for name in set(changed) | set(end[1]) if changed.get(name) != end[1].get(name))
    if end[0] != commit:
        words.append(f"The tree moved to commit {end[0][:7]} while they ran, so some runs read one and some the other.")
    if moved:
        words.append("These files changed while the runs went on, so the runs may not all have read the same "
                     "version: " + ", ".join(f"``{name}``" for name in moved) + ". Each run folder keeps the deck "
                     "(``run.sp``) and netlist (``cells.spice``) it simulated.")
    return words


def load_with_includes(path):
    settings = tomllib.loads(Path(path).read_text())
    loaded = [(Path(path), settings)]
    includes = settings.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        loaded += load_with_includes(name)
    return loaded


def limit_rows(config):
    locked = [corner["name"] for corner in signoff_corners(config)]
    rows = []
    for path, settings in load_with_includes(config):
        source = "specification" if path.name.endswith(".limits.toml") else "project"
        for row in settings.get("spec", []):
            corners = row.get("corners", locked)
            where = "every corner" if set(corners) >= set(locked) else " and ".join(corners) + " only"
            rows.append(dict(row, source=source, where=where))
    return rows


def signoff_corners(config):
    return [corner for _, settings in load_with_includes(config) for corner in settings.get("corner", [])]


def departure(corner, locked):
    # the sign-off corner with the same transistors that the crossing changes least
    def changes(other):
        conditions = []
        if other["vdd"] != corner["vdd"]:
            conditions.append(f"{corner['vdd']:g} V")
        if other["temp"] != corner["temp"]:
            conditions.append(f"{corner['temp']:g} C")
        words = ["at " + " and ".join(conditions)] if conditions else []
        if passives(other) != passives(corner):
            words.append(f"with {passives(corner)} passives")
        return words

    same = [other for other in locked if other.get("process") == corner["process"]]
    if not same:
        return ""
    nearest = min(same, key=lambda other: (other["vdd"] != corner["vdd"]) + (other["temp"] != corner["temp"])
                  + (passives(other) != passives(corner)))
    return f"{nearest['name']}, " + " and ".join(changes(nearest))


def limit_words(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    words = []
    if "min" in row:
        words.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        words.append(f"at most {row['max']:g}{unit}")
    return " and ".join(words)


def meets(row, low, high):
    return ("min" not in row or low >= row["min"]) and ("max" not in row or high <= row["max"])


def parse_summary(text, bench, corner):
    # signoff's summary of a run, e.g. "switch ss_cold_1v98: tcross=2.0191e-08..2.0823e-08, tau_ns=0.77317"
    label = f"{bench} {corner}: "
    lines = [line for line in text.splitlines() if line.startswith(label)]
    if len(lines) != 1:
        return None, f"printed {len(lines)} summary lines"
    body = lines[0][len(label):]
    # signoff names at most 30 figures and counts the rest, which would then be lost here
    if cut := re.search(r" and (\d+) more$", body):
        return None, f"printed more figures than signoff lists ({cut[1]} left out)"
    figures = {}
    for word in body.split(", "):
        match = re.fullmatch(rf"(\w+)=(?:({NUMBER})|({NUMBER})\.\.({NUMBER})|(none))", word)
        if not match:
            return None, f"printed {word!r}, which cannot be read"
        name = match[1]
        if match[2] is not None:
            figures[name] = (float(match[2]), float(match[2]))
        elif match[5]:
            figures[name] = None
        else:
            figures[name] = (float(match[3]), float(match[4]))
    if not figures:
        return None, "printed no figure"
    return figures, None


def conditions(corner):
    words = [corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C"]
    words += [f"{part} {corner[part]}" for part in ("res", "cap") if part in corner]
    return ", ".join(words)


def read_run(build, bench, corner_settings):
    corner = corner_settings["name"]
    out = build / bench / corner
    run = {
        "bench": bench,
        "corner": corner,
        "folder": out / "spec" / bench / corner,
        "figures": {},
        "problem": None,
        "netlist": "",
        "conditions": "",
        "seconds": None,
        "finished": None,
    }
    summary, failed_log = out / "sim.txt", build / bench / f"{corner}.txt"
    if summary.exists():
        text = summary.read_text()
    elif failed_log.exists():
        lines = [line for line in failed_log.read_text().splitlines() if line.strip()]
        run["problem"] = "failed (" + (lines[0] if lines else "signoff printed nothing") + ")"
        return run
    else:
        run["problem"] = "was not run"
        return run

    run["figures"], run["problem"] = parse_summary(text, bench, corner)
    run["figures"] = run["figures"] or {}
    if "Not a sign-off. Schematic of " in text:
        run["netlist"] = "schematic"
    elif run["problem"] is None:
        run["problem"] = "did not say which netlists it ran"

    folder = run["folder"]
    if not (folder / "run.log").exists() or not (folder / "run.sp").exists():
        run["problem"] = run["problem"] or "left no run.log or run.sp"
        return run
    title = folder.joinpath("run.sp").read_text().splitlines()[0]
    run["conditions"] = title.removeprefix("* run at ").strip()
    if run["conditions"] != conditions(corner_settings) and run["problem"] is None:
        run["problem"] = f"ran at {run['conditions']}, not at {conditions(corner_settings)}"
    # lstat, as in doc/cpu_table.py: a single-threaded run's CPU time is the span of its files
    times = [path.lstat().st_mtime for path in folder.iterdir() if not path.is_dir()]
    run["seconds"] = max(times) - min(times)
    run["finished"] = max(times)
    return run


def judge(runs, rows):
    lines = []
    for run in runs:
        needed = {row["figure"].split(".", 1)[1] for row in rows if row["figure"].startswith(run["bench"] + ".")}
        if run["problem"] is None:
            absent = sorted(name for name in needed if run["figures"].get(name) is None)
            if absent:
                run["problem"] = "printed no value for " + ", ".join(absent)
        for name, value in run["figures"].items():
            matching = [row for row in rows if row["figure"] == f"{run['bench']}.{name}"]
            for row in matching or [None]:
                line = {"run": run, "figure": name, "value": value, "row": row}
                if value is None:
                    line["status"] = "no value"
                elif row is None:
                    line["status"] = "no row"
                elif row.get("at") or row.get("samples"):
                    line["status"] = "not judged (the row asks for other conditions)"
                else:
                    met = meets(row, *value)
                    line["status"] = ("met" if met else "missed") + " (stretch)" * bool(row.get("stretch"))
                lines.append(line)
    return lines


def value_words(value):
    if value is None:
        return "none"
    low, high = value
    return f"{low:.5g}" if low == high else f"{low:.5g} to {high:.5g}"


def row_words(row):
    if row is None:
        return ""
    return f"{row['name']} ({row['source']}, signed off at {row['where']})"


def passives(corner):
    res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
    return res if res == cap else f"{res} resistors, {cap} capacitors"


def list_table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header, *body]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" if cell != "" else "     -" for cell in cells[1:]]
    return lines


def rst(config_path, config, build, runs, lines, rows, locked):
    corners = config["corner"]
    benches = [bench["name"] for bench in config["bench"]]
    judged = [line for line in lines if line["row"] is not None]
    missed = [line for line in judged if line["status"].startswith("missed")]
    broken = [run for run in runs if run["problem"]]
    finished = [run["finished"] for run in runs if run["finished"]]
    out = [
        "Crossing corners",
        "================",
        "",
        ".. Generated by doc/crossings_table.py from the run folders of make crossings. Edit the script, not this file.",
        "",
        "The modulator is signed off at four corners (tt, ss_hot, ss_cold and ff_cold). They pair the slow",
        "transistors with 1.62 V and high resistors and capacitors, and the fast transistors with 1.98 V, -40 C",
        "and low ones, so CI never simulates a block with the other pairings. Before the corners count as",
        "closed, each block's shortest bench runs once at the four crossings below. The runs come from",
        "``crossings/modulator.toml``, which holds the library and benches of ``signoff/modulator.toml`` with",
        "its own corners. It does not include the locked limits file, because included files add up and the",
        "four sign-off corners would be run again.",
        "",
        f"This page is generated by ``doc/crossings_table.py`` from the run folders under ``{build}``, and",
        "every ``make crossings`` writes it again from fresh runs.",
        "",
    ]
    out += list_table(["Bench", "Blocks it holds"],
                      [[name, BLOCKS.get(name, "")] for name in benches])
    out += [
        "",
        "Corners",
        "-------",
        "",
    ]
    out += list_table(
        ["Corner", "Transistors", "Supply", "Temperature", "Resistors and capacitors", "Sign-off corner changed"],
        [[corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
          passives(corner), departure(corner, locked)] for corner in corners],
    )
    out += [
        "",
        "Runs",
        "----",
        "",
        "Every run is one ``signoff sim`` of one bench at one corner on the schematic netlists, with estimated",
        "wire loads and no mismatch (seed 0), for example::",
        "",
        f"    signoff sim {config_path} switch --corner {corners[0]['name']} --seed 0 -j 1 --out {build}/switch/{corners[0]['name']}",
        "",
        "``make crossings`` runs three at once, with clocks and settling last. The seconds are the span of",
        "the files in each run folder, as in ``doc/cpu.rst``.",
    ]
    if finished:
        out[-1] += f" The last run finished at {time.strftime('%Y-%m-%d %H:%M', time.gmtime(max(finished)))} UTC."
    out += [""] + textwrap.wrap(" ".join(tree_words(build)), 100, break_on_hyphens=False) + [""]
    out += list_table(
        ["Bench", "Corner", "Run folder", "Netlist", "Seconds", "Outcome"],
        [[run["bench"], run["corner"], f"``{run['folder']}``", run["netlist"],
          f"{run['seconds']:.0f}" if run["seconds"] is not None else "",
          run["problem"] or "ran"] for run in runs],
    )
    out += [
        "",
        "Figures",
        "-------",
        "",
        "Each figure below comes from the schematic run of its bench and corner in the table above. It is",
        "held to every row of ``signoff/modulator.toml`` (project) or ``signoff/modulator.limits.toml``",
        "(specification) that names it. A row that sign-off checks at only some corners is applied at every",
        "crossing all the same, because a crossing asks whether the block still holds the same bar.",
        "",
    ]
    out += list_table(
        ["Bench", "Corner", "Figure", "Value", "Limit", "Row", "Status"],
        [[line["run"]["bench"], line["run"]["corner"], line["figure"], value_words(line["value"]),
          limit_words(line["row"]), row_words(line["row"]), line["status"]]
         for line in judged],
    )
    own = {}
    for line in lines:
        if line["row"] is None:
            own.setdefault((line["run"]["bench"], line["run"]["corner"]), []).append(f"{line['figure']} = {value_words(line['value'])}")
    if own:
        out += [
            "",
            "The benches also print figures that no row names. They are listed here as printed, with a range",
            "where a bench prints one name more than once (a measure repeated over devices or loops).",
            "",
        ]
        out += list_table(["Bench", "Corner", "Figures"],
                          [[bench, corner, ", ".join(words)] for (bench, corner), words in own.items()])
    out += ["", "Misses and failures", "-------------------", ""]
    if not missed and not broken:
        out += [f"Every run finished, and all {len(judged)} judged figures met their rows."]
    else:
        ran = f"{len(broken)} of {len(runs)} runs failed or left out a figure that a row needs." if broken else "Every run finished."
        out += [f"{ran} Of {len(judged)} judged figures, {len(missed)} missed their rows.", ""]
    for run in broken:
        out += [f"* {run['bench']} at {run['corner']} {run['problem']}. Run ``{run['folder']}``."]
    for line in missed:
        run, row = line["run"], line["row"]
        unit = f" {row['unit']}" if row.get("unit") else ""
        out += [f"* {run['bench']} at {run['corner']}: {line['figure']} is {value_words(line['value'])}{unit},"
                f" against {limit_words(row)} (row {row['name']}, {row['source']}, signed off at {row['where']})."
                f" Run ``{run['folder']}``."]
    out += ["", "Not run", "-------", ""]
    out += textwrap.wrap(
        f"The benches run here are {', '.join(benches)}. The whole-modulator benches "
        f"({', '.join(NOT_RUN)}) and the RTL bench of the DWA logic (dwa) are not part of the crossings. "
        "No figure on this page comes from an extracted layout or from mismatch samples.", 100)
    out += [""]
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("config", help="crossings/modulator.toml")
    parser.add_argument("build", help="the folder that make crossings writes, build/crossings")
    parser.add_argument("--limits", default="signoff/modulator.toml", help="the sign-off configuration whose rows judge the figures")
    parser.add_argument("--rst", help="write the document here")
    parser.add_argument("--csv", help="write the figures here")
    args = parser.parse_args()

    config = tomllib.loads(Path(args.config).read_text())
    if config.get("include"):
        raise SystemExit(f"{args.config} includes {config['include']}, whose corners would be run too")
    rows = limit_rows(args.limits)
    build = Path(args.build)
    runs = [read_run(build, bench["name"], corner) for bench in config["bench"] for corner in config["corner"]]
    lines = judge(runs, rows)

    print(f"{'bench':11} {'corner':16} {'figure':24} {'value':>22} {'limit':>18}  status")
    for line in lines:
        limit = limit_words(line["row"]) if line["row"] else ""
        print(f"{line['run']['bench']:11} {line['run']['corner']:16} {line['figure']:24} "
              f"{value_words(line['value']):>22} {limit:>18}  {line['status']}")
    for run in runs:
        if run["problem"]:
            print(f"{run['bench']} at {run['corner']} {run['problem']} ({run['folder']})")

    if args.csv:
        with open(args.csv, "w", newline="") as stream:
            table = csv.writer(stream)
            table.writerow(["bench", "corner", "figure", "least", "greatest", "row", "source", "min", "max", "status", "netlist", "run"])
            for line in lines:
                row, value = line["row"] or {}, line["value"] or ("", "")
                table.writerow([line["run"]["bench"], line["run"]["corner"], line["figure"], *value, row.get("name", ""),
                                row.get("source", ""), row.get("min", ""), row.get("max", ""), line["status"],
                                line["run"]["netlist"], line["run"]["folder"]])
    if args.rst:
        Path(args.rst).write_text(rst(args.config, config, build, runs, lines, rows, signoff_corners(args.limits)))

    missed = sum(line["status"].startswith("missed") for line in lines)
    failed = sum(bool(run["problem"]) for run in runs)
    print(f"{len(runs)} runs, {failed} failed; {sum(line['row'] is not None for line in lines)} judged figures, {missed} missed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
