"""Datasheet figures at tt from the CSV files of flow/plots.tcl.

usage: python3 flow/plots.py RUN_FOLDER CSV_FOLDER IMAGE_FOLDER
"""

import csv
import datetime
import hashlib
import json
import os
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
BAND = (2.40, 2.48)
SIZE = (6.0, 4.0)
DPI = 100


def read_csv(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"plots: {path} has no rows")
    return rows


def column(rows, name):
    return [float(row[name]) for row in rows]


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def git(*words):
    return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, check=True).stdout


def revision_of(report):
    """The commit whose files the run read, when every input that report.json hashed is as committed there."""
    inputs = json.loads(report.read_text()).get("inputs", {})
    # what make builds (the extracted core, the compiled controller) is never committed
    inputs = {os.path.normpath(path): digest for path, digest in inputs.items() if not path.startswith("build/")}
    if not inputs:
        return "inputs not recorded"
    head = git("rev-parse", "--short", "HEAD").decode().strip()
    changed = 0
    for path, digest in inputs.items():
        try:
            committed = git("show", f"HEAD:{path}")
        except subprocess.CalledProcessError:
            changed += 1
            continue
        changed += hashlib.sha256(committed).hexdigest() != digest
    if changed:
        return f"{changed} of {len(inputs)} inputs differ from revision {head}"
    return f"revision {head}"


def run_name(run, bench):
    """Where a figure's data came from, for its caption."""
    raw = sorted((run / "spec" / bench / "tt").glob("*.raw"))[0]
    made = datetime.datetime.fromtimestamp(raw.stat().st_mtime).strftime("%Y-%m-%d %H:%M")
    report = run / "report.json"
    if report.is_file():
        facts = json.loads(report.read_text())
        return (f"bench {bench} at tt of the signoff run in {shown(run)} ({facts.get('version', 'signoff')}, "
                f"verdict {facts.get('verdict', 'unknown')}, {revision_of(report)}, simulated {made})")
    return f"bench {bench} at tt of the signoff sim run in {shown(run)} (simulated {made}, revision not recorded)"


def finish(figure, axes, path, title, source):
    for one in axes:
        one.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Title": title, "Software": "flow/plots.py (make plots)", "Source": source})
    plt.close(figure)
    size = path.stat().st_size
    if size > 100_000:
        sys.exit(f"plots: {shown(path)} is {size} bytes, over 100 kB")
    print(f"{path.name}: {title}. Source: {source}.")


def shade_band(axes):
    axes.axvspan(*BAND, color="0.9", zorder=0, label="2.40 to 2.48 GHz")


def sparam_figures(run, folder, images):
    rows = read_csv(folder / "sparam.csv")
    frequency = column(rows, "frequency_ghz")
    source = run_name(run, "sp")
    for name, label in (("s21", "S21"), ("s11", "S11")):
        figure, axes = plt.subplots(figsize=SIZE)
        shade_band(axes)
        axes.plot(frequency, column(rows, f"{name}_high_db"), label="High range (mode = 0)")
        axes.plot(frequency, column(rows, f"{name}_low_db"), label="Low range (mode = 1)")
        axes.set_xlabel("Frequency (GHz)")
        axes.set_ylabel(f"{label} (dB)")
        axes.set_xlim(frequency[0], frequency[-1])
        axes.legend(loc="best", fontsize="small")
        finish(figure, [axes], images / f"{name}.png", f"{label} of both ranges at tt, 50 ohm ports", source)


def noise_figure(run, folder, images):
    rows = read_csv(folder / "nf.csv")
    frequency = column(rows, "frequency_ghz")
    figure, axes = plt.subplots(figsize=SIZE)
    shade_band(axes)
    axes.plot(frequency, column(rows, "nf_high_db"), label="High range (mode = 0)")
    axes.plot(frequency, column(rows, "nf_low_db"), label="Low range (mode = 1)")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Noise figure (dB)")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.legend(loc="best", fontsize="small")
    finish(figure, [axes], images / "nf.png", "Noise figure of both ranges at tt, source at 290 K", run_name(run, "noise"))


def envelope_figure(run, folder, images):
    rows = read_csv(folder / "envelope.csv")
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for one, (edge, title) in zip(axes, (("to_low", "mode rises, into the low range"), ("to_high", "mode falls, into the high range"))):
        picked = [row for row in rows if row["edge"] == edge]
        if not picked:
            sys.exit(f"plots: envelope.csv has no rows for the edge {edge}")
        one.plot(column(picked, "time_ns"), column(picked, "gain_db"))
        one.axvline(0.0, color="0.5", linestyle="--", linewidth=0.8)
        one.set_title(title, fontsize="small")
        one.set_xlabel("Time from the mode edge (ns)")
    axes[0].set_ylabel("Gain (dB)")
    finish(figure, axes, images / "envelope.png", "Gain envelope of a -40 dBm tone at 2.44 GHz across both mode edges at tt", run_name(run, "settle"))


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: python3 flow/plots.py RUN_FOLDER CSV_FOLDER IMAGE_FOLDER")
    run, folder, images = (Path(word) for word in sys.argv[1:])
    images.mkdir(parents=True, exist_ok=True)
    sparam_figures(run, folder, images)
    noise_figure(run, folder, images)
    envelope_figure(run, folder, images)


if __name__ == "__main__":
    main()
