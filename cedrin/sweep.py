# ============================================================================
# sweep.py  Runs outside CI: doubled wire, long mismatch, crossings
# ============================================================================

import argparse
import csv
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
CONFIG = "signoff/cedrin.toml"

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
SEED   = re.compile(r"^\s*seed\s+(\d+)\b(.*)$")


class SweepError(RuntimeError):
    pass


def job(name, bench, corner, at=(), seeds=None):
    return {"name": name, "bench": bench, "corner": corner, "at": tuple(at), "seeds": seeds}


def slices(count, parts):
    """Seeds 1 to count in `parts` slices of near-equal size, as A-B strings."""
    size, rest = divmod(count, parts)
    found, first = [], 1
    for index in range(parts):
        last = first + size - 1 + (1 if index < rest else 0)
        if last >= first:
            found.append(f"{first}-{last}")
        first = last + 1
    return found


def plan(sweep, seeds=100, parts=4):
    if sweep == "wire2":
        jobs = [job(f"{bench}_{corner}", bench, corner)
                for bench in ("loop", "model") for corner in ("tt_w2", "ss_w2", "ff_w2")]
        return jobs + [job("tdc_mismatch_ff_w2", "tdc_mismatch", "ff_w2"),
                       job("divider_mismatch_ss_w2", "divider_mismatch", "ss_w2")]
    if sweep == "mismatch100":
        return [job(f"{bench}_{corner}_{part}", bench, corner, seeds=part)
                for bench, corner in (("tdc_mismatch", "ff"), ("divider_mismatch", "ss"))
                for part in slices(seeds, parts)]
    if sweep == "crossings":
        cold = ("temp=-40",)
        hot = ("vdd=0.665", "temp=125")
        return [job(f"{bench}_{label}", bench, corner, at)
                for bench in ("loop", "dco", "tdc")
                for label, corner, at in (("slow_cold", "ss", cold), ("fast_hot_low", "ff", hot))]
    raise SweepError(f"no sweep {sweep}; there are wire2, mismatch100 and crossings")


def command(entry, out):
    words = ["signoff", "sim", CONFIG, entry["bench"], "--corner", entry["corner"], "--out", str(out), "-j", "1"]
    for setting in entry["at"]:
        words += ["--at", setting]
    return words


def run_job(entry, folder):
    out = folder / entry["name"]
    log = folder / f"{entry['name']}.log"
    environment = dict(os.environ)
    if entry["seeds"]:
        environment["CEDRIN_SEEDS"] = entry["seeds"]
    start = time.time()
    with open(log, "w") as stream:
        done = subprocess.run(command(entry, out), cwd=ROOT, env=environment, stdout=stream, stderr=subprocess.STDOUT)
    elapsed = time.time() - start
    (folder / f"{entry['name']}.status").write_text(f"{done.returncode} {elapsed:.0f}\n")
    return {**entry, "status": done.returncode, "elapsed_s": elapsed, "log": log}


def collected(entry, folder):
    """A job already run, from its status file; one without is a failure."""
    status = folder / f"{entry['name']}.status"
    words = status.read_text().split() if status.exists() else ["-1", "0"]
    return {**entry, "status": int(words[0]), "elapsed_s": float(words[1]), "log": folder / f"{entry['name']}.log"}


def figures(text):
    """name = number lines, last value of each name."""
    found = {}
    for line in text.splitlines():
        if match := FIGURE.match(line):
            found[match[1]] = float(match[2])
    return found


def seed_lines(text):
    return [(int(match[1]), match[2].strip(" :")) for line in text.splitlines() if (match := SEED.match(line))]


def bench_text(result):
    """What the bench printed: its command or deck logs under the run's
    folder, then signoff's own summary."""
    log = Path(result["log"])
    out = log.with_suffix("")
    found = sorted(out.glob("spec/*/*/command.log")) + sorted(out.glob("spec/*/*/run.log"))
    texts = [path.read_text(errors="replace") for path in found]
    if log.exists():
        texts.append(log.read_text(errors="replace"))
    return "\n".join(texts)


def record(sweep, results, path):
    """One CSV row a figure and a seed line, and a status row a job."""
    rows = []
    for result in results:
        text = bench_text(result)
        where = result["corner"] + "".join(f" {setting}" for setting in result["at"])
        seeds = result["seeds"] or ""
        rows.append([result["name"], result["bench"], where, seeds, "status", result["status"], ""])
        for name, value in figures(text).items():
            rows.append([result["name"], result["bench"], where, seeds, name, f"{value:.6g}", ""])
        for seed, rest in seed_lines(text):
            rows.append([result["name"], result["bench"], where, seeds, f"seed {seed}", "", rest])
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        stream.write(f"# Generated by cedrin/sweep.py ({sweep}); figures as each bench printed them\n")
        writer = csv.writer(stream)
        writer.writerow(["job", "bench", "corner", "seeds", "figure", "value", "text"])
        writer.writerows(rows)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="runs of the benches outside CI, recorded under doc/sweeps")
    parser.add_argument("sweep", choices=("wire2", "mismatch100", "crossings"))
    parser.add_argument("--jobs", type=int, default=max(1, min(6, (os.cpu_count() or 2) - 2)))
    parser.add_argument("--seeds", type=int, default=100)
    parser.add_argument("--only", help="run only this bench's jobs, recorded apart")
    parser.add_argument("--record", type=Path)
    parser.add_argument("--collect", action="store_true", help="record the jobs already run, running none")
    args = parser.parse_args(argv)
    # slices of at most 5 seeds, half the count that the bench runs in CI, so
    # that a slice stays inside the bench's time limit on a loaded machine
    jobs = plan(args.sweep, args.seeds, parts=max(args.jobs, -(-args.seeds // 5)))
    if args.only:
        jobs = [entry for entry in jobs if entry["bench"] == args.only]
        if not jobs:
            raise SweepError(f"the {args.sweep} sweep runs no bench {args.only}")
    folder = ROOT / "build" / "sweep" / (args.sweep + (f"_{args.only}" if args.only else ""))
    folder.mkdir(parents=True, exist_ok=True)
    if args.collect:
        results = [collected(entry, folder) for entry in jobs]
    else:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = list(pool.map(lambda entry: run_job(entry, folder), jobs))
    name = args.sweep + (f"_{args.only}" if args.only else "")
    record(args.sweep, results, args.record or ROOT / "doc" / "sweeps" / f"{name}.csv")
    for result in results:
        print(f"{result['name']}: exit {result['status']}, {result['elapsed_s'] / 60:.1f} min, log {result['log']}")
    failed = [result["name"] for result in results if result["status"] != 0]
    if failed:
        print(f"failed: {', '.join(failed)}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
