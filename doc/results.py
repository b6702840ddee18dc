# Results table from a sign-off run
import json
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))

# what each bench simulates, and rows of a bench that read something else
ROW_SOURCES = {
    "model_agreement": "model against transistors, extracted slices",
    "trim_code_tt": "model, parameters from block decks with extracted slices",
}
DRAWN = "extracted slices, track-and-hold, ladder and clock generator"
SOURCES = {
    "convert": f"transistors, {DRAWN}",
    "convert_300": f"transistors, {DRAWN}",
    "th_step": f"transistors, {DRAWN}",
    "offset": f"transistors, {DRAWN}",
    "overdrive": f"transistors, {DRAWN}",
    "capture": f"transistors, {DRAWN}",
    "memory": f"transistors, {DRAWN}",
    "latch_gain": f"transistors, {DRAWN}",
    "preamp_dc": "transistors, extracted slice and ladder, DC",
    "enob": "model, parameters from block decks with extracted slices",
    "startup": "schematic",
    "bias_loop": "schematic",
    "clockgen_phases": "extracted clock generator",
    "clockgen_duty45": "extracted clock generator",
    "clockgen_duty55": "extracted clock generator",
    "clockgen_300": "extracted clock generator",
    "encoder_cosim": "XSPICE bridges and the RTL in Icarus",
    "logic": "RTL and the model in Icarus",
    "flow": "routed encoder, slow and fast Liberty",
    "layout_rules": "slice layout",
    "layout_rules_th": "track-and-hold layout",
    "layout_rules_ladder": "ladder layout",
    "layout_rules_clockgen": "clock generator layout",
    "slice_resolve": "transistors, extracted slice alone",
    "th_track": "transistors, extracted track-and-hold alone",
    "ladder_taps": "transistors, extracted ladder alone",
}


def rows_of(report, limits):
    spec = report["checks"]["spec"]
    for item in spec["items"]:
        if item["name"] in ("corners",):
            continue
        row = limits.get(item["name"])
        if row is None:
            continue
        yield item, row


def read_limits(config):
    """Rows of a configuration and its includes, by name."""
    import tomllib
    rows = {}
    pending = [config]
    while pending:
        path = pending.pop()
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        include = data.get("include")
        if include:
            pending.append(include)
        for row in data.get("spec", []):
            rows[row["name"]] = row
    return rows


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = f"{row['min']} to {row['max']}"
    elif "min" in row:
        text = f"at least {row['min']}"
    else:
        text = f"at most {row['max']}"
    return f"{text} {unit}".strip()


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: results.py PROJECT_ROOT_OF_THE_RUN")
    root = sys.argv[1]
    os.chdir(root)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip() or "unknown"
    lines = [".. This file is written by doc/results.py from the run's report.json; do not edit it.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "   :widths: 16 20 14 34 16",
             "",
             "   * - Row",
             "     - About",
             "     - Limit",
             "     - Result",
             "     - Netlist"]
    for config in ("signoff/flash.toml", "signoff/comparator.toml", "signoff/th.toml", "signoff/ladder.toml",
                   "signoff/clockgen.toml"):
        name = os.path.splitext(os.path.basename(config))[0]
        report_path = os.path.join("build", "signoff", name, "report.json")
        if not os.path.isfile(report_path):
            raise SystemExit(f"results.py: no {report_path}")
        with open(report_path) as handle:
            report = json.load(handle)
        limits = read_limits(config)
        # stretch rows are printed among the figures only
        for name, row in limits.items():
            value = report["figures"].get(f"spec.{name}")
            if row.get("stretch") and value is not None:
                bench = row["figure"].split(".")[0]
                lines += [f"   * - {name} (stretch)",
                          f"     - {row.get('about', '')}",
                          f"     - {limit_text(row)}",
                          f"     - {value:g} {row.get('unit', '')}".rstrip() + "; printed, gates nothing",
                          f"     - {SOURCES.get(bench, '')}"]
        for item, row in rows_of(report, limits):
            bench = row["figure"].split(".")[0]
            source = ROW_SOURCES.get(item["name"]) or SOURCES.get(bench) or SOURCES.get(item["name"], "")
            status = "met" if item["status"] == "pass" else "unmet, in signoff/pending"
            lines += [f"   * - {item['name']}",
                      f"     - {row.get('about', '')}",
                      f"     - {limit_text(row)}",
                      f"     - {item['text']}; {status}",
                      f"     - {source}"]
    lines += ["", f"Run: ``.ci/run`` on a clean clone of commit {commit}, "
              f"signoff {json.load(open(os.path.join('build', 'signoff', 'flash', 'report.json')))['version']}."]
    with open(os.path.join(HERE, "results.rst"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"results.py: wrote {os.path.join(HERE, 'results.rst')}")


if __name__ == "__main__":
    main()
