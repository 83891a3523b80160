#!/usr/bin/env python3
import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot"]
SLEEPS_NS = [3, 10, 30, 100]
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
LOWER_BOUND = "as a lower bound"


def corner_folder(root, corner, sleep):
    """The one corner folder of a run, spec/restart/CORNER_sleep_N, or None."""
    folders = [path for path in (root / f"{corner}-{sleep}" / "spec" / "restart").glob("*") if path.is_dir()]
    return folders[0] if len(folders) == 1 else None


def read_run(root, corner, sleep):
    """(figures, failure): the run's figures as floats, or None and the reason it gave none."""
    folder = corner_folder(root, corner, sleep)
    if folder is None:
        return None, "not run"
    found = {}
    texts = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if path.is_file():
            texts[name] = path.read_text(errors="replace")
            found.update(FIGURE.findall(texts[name]))
    try:
        values = {name: float(found[name]) for name in ("wake_ns", "chips_matched", "first_wake_ns", "sleep_ns")}
    except (KeyError, ValueError):
        for line in texts.get("post.log", "").splitlines():
            if line.startswith("restart: "):
                return None, line[len("restart: "):]
        if "run.log" in texts:
            return None, "the run did not finish or its deck failed"
        return None, "not run"
    if not all(math.isfinite(value) for value in values.values()):
        return None, "a figure is not finite"
    values["bounded"] = LOWER_BOUND in texts.get("post.log", "")
    return values, None


def commit():
    """The commit that was run, marked when the circuits or the bench differ from it."""
    def git(*args):
        return subprocess.run(["git", *args], capture_output=True, text=True, check=True).stdout.strip()

    name = git("rev-parse", "--short", "HEAD")
    if git("status", "--porcelain", "--", "cells", "benches", "gazmit", "records", "signoff/*.toml",
           "tools/layout_core.py", "tools/merge_fingers.py"):
        return f"commit {name} with uncommitted changes"
    return f"commit {name}"


def table(runs):
    lines = [
        ".. list-table:: Wake-up after a sleep",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Sleep (ns)",
        "     - Wake-up (ns)",
        "     - Chips",
        "     - Long-sleep wake-up (ns)",
        "     - Difference (ns)",
    ]
    for (corner, sleep), (values, failure) in runs.items():
        lines += [f"   * - {corner}", f"     - {sleep}"]
        if values is None:
            lines += [f"     - failed: {failure}", "     -", "     -", "     -"]
            continue
        wake = f"{values['wake_ns']:.2f}" + (" (lower bound)" if values["bounded"] else "")
        lines += [
            f"     - {wake}",
            f"     - {values['chips_matched']:.0f}",
            f"     - {values['first_wake_ns']:.2f}",
            f"     - {values['wake_ns'] - values['first_wake_ns']:+.2f}",
        ]
    return lines


def plot(runs, path):
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for index, corner in enumerate(CORNERS):
        color = f"C{index}"
        points = [(sleep, runs[corner, sleep][0]) for sleep in SLEEPS_NS if runs[corner, sleep][0] is not None]
        if points:
            axes.plot([sleep for sleep, _ in points], [values["wake_ns"] for _, values in points], "o-",
                      color=color, label=corner)
            long_sleep = sum(values["first_wake_ns"] for _, values in points) / len(points)
            axes.axhline(long_sleep, color=color, linestyle=":", linewidth=1)
        failed = [sleep for sleep in SLEEPS_NS if runs[corner, sleep][0] is None]
        if failed:
            axes.plot(failed, [0] * len(failed), "x", color=color, clip_on=False)
    axes.set_xscale("log")
    axes.set_xticks(SLEEPS_NS, [str(sleep) for sleep in SLEEPS_NS])
    axes.set_xlabel("Sleep (ns)")
    axes.set_ylabel("Wake-up (ns)")
    axes.set_ylim(0, 1.15 * max([axes.get_ylim()[1]] + [values["wake_ns"] for values, _ in runs.values()
                                                          if values is not None]))
    axes.grid(True, which="major", alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/restart_table.py")
    parser.add_argument("root", type=Path, help="folder of the runs, one CORNER-SLEEP folder each")
    parser.add_argument("--rst", type=Path, required=True)
    parser.add_argument("--png", type=Path, required=True)
    args = parser.parse_args(argv)
    if not args.root.is_dir():
        parser.error(f"{args.root}: no such folder")

    runs = {(corner, sleep): read_run(args.root, corner, sleep) for corner in CORNERS for sleep in SLEEPS_NS}
    text = [
        "Restart after a short sleep",
        "===========================",
        "",
        "The transmitter is trimmed to 4.00 GHz at its corner, as in the burst bench, and EN is high",
        "for 40 ns, low for the sleep and high again. The second burst is judged as the burst bench",
        "judges its own. Its 100 chips are matched from the seed, and its wake-up runs from the second",
        "EN rise to the first chip after which every chip stays within 1 dB of the mean of chips 60 to",
        "100. The long-sleep wake-up is that of the first burst of the same run, which starts from the",
        "operating point, read against the final envelope of the second burst over the whole chips",
        "before EN falls. Dotted lines in the plot mark it for each corner, and a cross on the axis",
        "marks a run that gave no figures.",
        "",
        f"Generated by tools/restart_table.py from `make restart` on {commit()}, one ngspice thread a run.",
        "",
    ]
    text += table(runs)
    failures = [(key, failure) for key, (values, failure) in runs.items() if values is None]
    bounded = [key for key, (values, _) in runs.items() if values is not None and values["bounded"]]
    if failures or bounded:
        text.append("")
        text += [f"- {corner}, {sleep} ns: {failure}" for (corner, sleep), failure in failures]
        text += [f"- {corner}, {sleep} ns: the envelope never stayed within 1 dB, so the wake-up is the end of "
                 f"chip 100" for corner, sleep in bounded]
    text += ["", f".. image:: {args.png.name}", ""]
    args.rst.write_text("\n".join(text))
    plot(runs, args.png)
    if failures:
        print(f"restart_table: {len(failures)} of {len(runs)} runs gave no figures, recorded in {args.rst}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
