"""CPU time of the benches against a base commit."""

import argparse
import csv
import os
import subprocess
import sys
import threading
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SKIPPED_CONFIGS = (".limits.toml",)


class CpuError(Exception):
    pass


@dataclass
class Bench:
    tree: str
    config: str
    name: str
    ci_runs: int
    cpu_s: float = None
    status: str = "not run"
    log: Path = field(default=None, repr=False)


def read_config(path, root):
    """A configuration with its included files merged into it."""
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    merged = {}
    include = data.pop("include", None)
    if include:
        merged = read_config(root / include, root)
    for key, value in data.items():
        if isinstance(value, list) and isinstance(merged.get(key), list):
            merged[key] = merged[key] + value
        else:
            merged[key] = value
    return merged


def configs(root):
    """Configurations that make test runs, as the Makefile picks them."""
    chosen = []
    for path in sorted((root / "signoff").glob("*.toml")):
        if path.name.endswith(SKIPPED_CONFIGS) or path.name.startswith("scratch_"):
            continue
        chosen.append(path)
    return chosen


def ci_runs(config):
    """Runs of each bench in a whole signoff run: a nominal run at each corner that a row
    without samples names, each mismatch sample at each corner that a row with samples
    names, and one run at each of its corners for each fault that reruns a row."""
    corners = [corner["name"] for corner in config.get("corner", [])]
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    rows = {}
    for spec in config.get("spec", []):
        bench = spec["figure"].split(".")[0]
        if bench in benches:
            rows[spec["name"]] = (bench, spec)

    nominal = {name: set() for name in benches}
    samples = {name: {} for name in benches}
    for bench, spec in rows.values():
        if "no_corners" in benches[bench]:
            nominal[bench].add("once")
            continue
        # Rows with samples run at the typical corner unless they name corners
        default = corners[:1] if spec.get("samples") else corners
        for corner in spec.get("corners", default):
            if spec.get("samples"):
                samples[bench][corner] = max(samples[bench].get(corner, 0), spec["samples"])
            else:
                nominal[bench].add(corner)

    runs = {name: len(nominal[name]) + sum(samples[name].values()) for name in benches}
    for fault in config.get("fault", []):
        target = fault.get("fails", "")
        if target.startswith("spec:") and target[5:] in rows:
            bench, spec = rows[target[5:]]
            runs[bench] += 1 if "no_corners" in benches[bench] else len(spec.get("corners", corners))
    return runs


def plan(tree, root):
    benches = []
    for path in configs(root):
        config = read_config(path, root)
        for name, count in ci_runs(config).items():
            if count:
                benches.append(Bench(tree, str(path.relative_to(root)), name, count))
    return benches


def run_bench(bench, root, out):
    """One run of a bench at tt, timed from its own process tree."""
    folder = out / bench.tree / Path(bench.config).stem / bench.name
    folder.mkdir(parents=True, exist_ok=True)
    bench.log = folder.with_suffix(".log")
    command = ["signoff", "sim", bench.config, bench.name, "--corner", "tt", "--samples", "0",
               "--out", str(folder)]
    with open(bench.log, "w") as log:
        process = subprocess.Popen(command, cwd=root, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    bench.cpu_s = usage.ru_utime + usage.ru_stime
    bench.status = run_status(os.waitstatus_to_exitcode(status), bench.log.read_text(errors="replace"))
    print(f"{bench.tree:>4} {bench.config:<24} {bench.name:<14} {bench.cpu_s:8.1f} CPU-s  {bench.status}", flush=True)


def run_status(code, log):
    """ok when every row was measured, though some may be missed; failed when a run gave no value."""
    rows = [line for line in log.splitlines() if line.startswith("row ")]
    if not rows or any(", not measured" in line for line in rows):
        return "failed"
    if code != 0 and not any(", missed" in line for line in rows):
        return "failed"
    return "ok"


def replayed(benches, progress, runs):
    """CPU and status of each bench from the progress lines of an earlier run and its logs in runs.

    Lines that name no configuration are taken in their order for a bench that two configurations
    hold, which then runs the same deck in both."""
    found = {}
    for line in Path(progress).read_text().splitlines():
        parts = line.split()
        if len(parts) == 6 and parts[4] == "CPU-s":
            found.setdefault((parts[0], parts[1], parts[2]), []).append(float(parts[3]))
        elif len(parts) == 5 and parts[3] == "CPU-s":
            found.setdefault((parts[0], None, parts[1]), []).append(float(parts[2]))
    for bench in benches:
        times = found.get((bench.tree, bench.config, bench.name)) or found.get((bench.tree, None, bench.name))
        if not times:
            raise CpuError(f"{progress} has no time of {bench.tree} {bench.config} {bench.name}")
        bench.cpu_s = times.pop(0)
        log = Path(runs) / bench.tree / Path(bench.config).stem / f"{bench.name}.log"
        bench.status = run_status(0, log.read_text(errors="replace")) if log.is_file() else "failed"


def alternate(head, base):
    """Head and base runs of the same bench next to each other, so that both see the same load."""
    base_left = list(base)
    order = []
    for bench in head:
        order.append(bench)
        match = next((other for other in base_left if other.name == bench.name), None)
        if match:
            base_left.remove(match)
            order.append(match)
    return order + base_left


def run_all(order, roots, out, jobs):
    pending = list(order)
    lock = threading.Lock()

    def worker():
        while True:
            with lock:
                if not pending:
                    return
                bench = pending.pop(0)
            run_bench(bench, roots[bench.tree], out)

    threads = [threading.Thread(target=worker) for _ in range(jobs)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()


def processor():
    for line in Path("/proc/cpuinfo").read_text().splitlines():
        if line.startswith("model name"):
            return line.split(":", 1)[1].strip()
    raise CpuError("/proc/cpuinfo names no processor")


def estimate(benches):
    """CI's CPU estimate of a tree: each bench's CPU at tt times its runs in CI."""
    missing = [bench.name for bench in benches if bench.status != "ok"]
    if missing:
        raise CpuError(f"runs failed or missing: {', '.join(missing)}")
    return sum(bench.cpu_s * bench.ci_runs for bench in benches)


def write_table(path, benches, commits, jobs, cpu_name, totals):
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by measure/cpu.py (make cpu); one run of each bench at tt, {jobs} at once, "
                     f"on {cpu_name}\n")
        writer = csv.writer(handle)
        writer.writerow(["tree", "commit", "config", "bench", "cpu_s", "ci_runs", "ci_cpu_s", "status"])
        for bench in benches:
            cpu = "" if bench.cpu_s is None else f"{bench.cpu_s:.1f}"
            ci = "" if bench.cpu_s is None else f"{bench.cpu_s * bench.ci_runs:.0f}"
            writer.writerow([bench.tree, commits[bench.tree], bench.config, bench.name, cpu, bench.ci_runs, ci,
                             bench.status])
        if totals is None:
            return
        for tree in ("head", "base"):
            writer.writerow([tree, commits[tree], "", "ci_estimate", "", "", f"{totals[tree]:.0f}", "ok"])
        writer.writerow(["head/base", "", "", "ratio", "", "", f"{totals['head'] / totals['base']:.3f}", "ok"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--base", required=True, help="folder holding the base commit's tree, built")
    parser.add_argument("--base-commit", required=True)
    parser.add_argument("--head-commit", required=True)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default="build/cpu/runs")
    parser.add_argument("--only", nargs="*", help="benches to run, all when absent")
    parser.add_argument("--output", default="doc/cpu.csv")
    parser.add_argument("--replay", help="progress log of an earlier run, whose times and logs are tabled again")
    args = parser.parse_args(argv)

    roots = {"head": ROOT, "base": Path(args.base).resolve()}
    try:
        head, base = plan("head", roots["head"]), plan("base", roots["base"])
        if args.only:
            head = [bench for bench in head if bench.name in args.only]
            base = [bench for bench in base if bench.name in args.only]
        order = alternate(head, base)

        # Run the benches, or take their times from an earlier run
        if args.replay:
            replayed(order, args.replay, (ROOT / args.out).resolve())
        else:
            print(f"running {len(order)} benches at tt, {args.jobs} at once", flush=True)
            run_all(order, roots, (ROOT / args.out).resolve(), args.jobs)

        # Write the table, with the estimates only when every run gave its time
        commits = {"head": args.head_commit, "base": args.base_commit}
        try:
            totals = {"head": estimate(head), "base": estimate(base)}
        finally:
            failed = any(bench.status != "ok" for bench in head + base)
            write_table(ROOT / args.output, head + base, commits, args.jobs, processor(), None if failed else totals)
    except (CpuError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"cpu: {error}", file=sys.stderr)
        return 1
    print(f"CI estimate: head {totals['head'] / 60:.0f} CPU-min, base {totals['base'] / 60:.0f} CPU-min, "
          f"ratio {totals['head'] / totals['base']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
