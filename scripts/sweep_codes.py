#!/usr/bin/env python3
"""Code sweep of the driver and the lane at every corner, and doc/sweep_codes.md with its margin plot."""

import argparse
import re
import shlex
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tellen import driver, measure  # noqa: E402

CONFIG = Path("signoff/tellen.toml")
LANE_POSTS = (None, 0, 11)            # None: the preset that the model picks
FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.M)
FAILED_LINE = re.compile(r"^.*bench failed:.*$", re.M)
MISSED_LINE = re.compile(r"^row (\w+), missed[^:\n]*(?::\s*(.*?))?(?: at [\w.=, ]+)?$", re.M)
GRID_TRACES = ["padp", "padn", "isensep", "isensen", "idrva", "idrvd"]


class SweepError(Exception):
    pass


# configuration

def read_config(root):
    """Corners and the lane's eye-height rows, from the configuration and its included files."""
    parts, path = [], root / CONFIG
    try:
        data = tomllib.loads(path.read_text())
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            parts.append(tomllib.loads((root / include).read_text()))
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SweepError(f"cannot read {path}: {error}")
    parts.append(data)
    corners = [corner["name"] for part in parts for corner in part.get("corner", [])]
    if not corners:
        raise SweepError(f"{path} names no corner")
    rows = [row for part in parts for row in part.get("spec", []) if row.get("figure") == "lane.eye_height_mvppd"]
    return corners, rows


# runs

@dataclass
class Job:
    bench: str
    corner: str
    post: int = None

    @property
    def name(self):
        if self.bench == "driver":
            return f"driver_{self.corner}"
        return f"lane_{self.corner}_" + ("preset" if self.post is None else f"post{self.post}")

    def command(self, out):
        words = ["signoff", "sim", str(CONFIG), self.bench, "--corner", self.corner, "--samples", "0"]
        if self.post is not None:
            words += ["--at", f"post={self.post}"]
        return words + ["--out", str(out)]

    def shown(self):
        return " ".join(self.command("X")[:-2])


def jobs_of(corners):
    """The driver at every corner first, as it is short, then the lane corner by corner."""
    jobs = [Job("driver", corner) for corner in corners]
    jobs += [Job("lane", corner, post) for corner in corners for post in LANE_POSTS]
    return jobs


def tree_commit(root):
    """The commit of the tree, and whether tracked files differ from it."""
    status = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no"],
                            capture_output=True, text=True, check=True).stdout
    commit = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True, check=True).stdout.strip()
    return f"{commit}{' with local changes' if status.strip() else ''}"


def run_jobs(root, folder, jobs, parallel):
    """Each job in its own signoff sim command, at most `parallel` at once, in the order given."""
    folder.mkdir(parents=True, exist_ok=True)
    commit = tree_commit(root)
    waiting, running = list(jobs), {}
    while waiting or running:
        while waiting and len(running) < parallel:
            job = waiting.pop(0)
            for suffix in (".rc", ".started", ".log"):
                (folder / f"{job.name}{suffix}").unlink(missing_ok=True)
            (folder / f"{job.name}.started").write_text(f"{stamp()}\n{commit}\n")
            log = open(folder / f"{job.name}.log", "w")
            running[job.name] = (subprocess.Popen(job.command(folder / job.name), cwd=root, stdout=log,
                                                  stderr=subprocess.STDOUT), log)
            print(f"sweep: {job.name} started", flush=True)
        time.sleep(5)
        for name, (proc, log) in list(running.items()):
            if proc.poll() is not None:
                log.close()
                (folder / f"{name}.rc").write_text(f"{proc.returncode}\n")
                print(f"sweep: {name} ended with exit {proc.returncode}", flush=True)
                del running[name]


def stamp(when=None):
    when = datetime.now(timezone.utc) if when is None else when
    return when.strftime("%Y-%m-%d %H:%M UTC")


# results

@dataclass
class Result:
    job: Job
    status: str                  # finished, failed, stopped, not run
    figures: dict = field(default_factory=dict)
    reason: str = ""
    finished: str = ""
    run: Path = None
    commit: str = ""
    missed: list = field(default_factory=list)


def read_figures(text):
    return {name: float(value) for name, value in FIGURE_LINE.findall(text)}


def read_result(folder, job):
    """What a job left: its figures, or why it has none."""
    started = folder / f"{job.name}.started"
    if not started.is_file():
        return Result(job, "not run")
    lines = started.read_text().splitlines()
    if len(lines) != 2 or not lines[1].strip():
        raise SweepError(f"{started} gives no commit")
    result = read_run(folder, job)
    result.commit = lines[1].strip()
    log = folder / f"{job.name}.log"
    if result.status == "finished" and log.is_file():
        result.missed = [f"{name} {figure}".strip() for name, figure in MISSED_LINE.findall(log.read_text(errors="replace"))]
    return result


def read_run(folder, job):
    logs = sorted((folder / job.name / "spec" / job.bench).glob("*/command.log"))
    if len(logs) > 1:
        raise SweepError(f"{folder / job.name}: {len(logs)} runs of {job.bench}, expected one")
    text = logs[0].read_text(errors="replace") if logs else ""
    rc_path = folder / f"{job.name}.rc"
    figures = read_figures(text)
    if "cpu_s" in figures:
        finished = stamp(datetime.fromtimestamp(logs[0].stat().st_mtime, timezone.utc))
        return Result(job, "finished", figures, finished=finished, run=logs[0].parent)
    failed = FAILED_LINE.findall(text)
    if failed:
        return Result(job, "failed", reason=relative(failed[-1].strip()) + first_error(failed[-1]))
    if not rc_path.is_file():
        return Result(job, "stopped", reason="stopped before its figures when the sweep was ended")
    tail = [line for line in (folder / f"{job.name}.log").read_text(errors="replace").splitlines() if line.strip()]
    last = relative(tail[-1]) if tail else "no output"
    return Result(job, "failed", reason=f"exit {rc_path.read_text().strip()}: {last}")


def first_error(reason):
    """The first error that the ngspice log named in a bench's failure gives, as a short addition."""
    named = re.search(r"\(log (\S+)\)", reason)
    if not named or not Path(named[1]).is_file():
        return ""
    log = Path(named[1]).read_text(errors="replace")
    found = re.search(r"^.*trouble with node.*$", log, re.M) or re.search(r"^.*Error:.*$", log, re.M)
    return f", where the log reads: {found[0].strip()}" if found else ""


def relative(text):
    """A message with its run folders from the project's root, as the document gives no absolute path."""
    return re.sub(r"(?<![\w.])/\S*?/(build/\S+)", r"\1", text)


@dataclass
class DriverCodes:
    states: dict                 # (amp, post): every-code state at data 1
    deemphasis: list             # dB at each post code


def driver_codes(run):
    """Every amp and post code of a nominal driver run, from the grid session's log and traces."""
    folder = run / "driver"
    try:
        lines = driver.parse_log((folder / "grid.log").read_text(errors="replace"))
        time_axis, traces = measure.load_wrdata(folder / "grid.txt", GRID_TRACES)
        every, _ = driver.grid_figures(lines, time_axis, traces)
        # a run of the bench before commit 1603423 also read steady level slots, which the bench now
        # takes from the every-code states; the report reads every run the present way
        transitions = dict(lines, level=[line for line in lines["level"] if line[0] == "transition"])
        deemphasis = driver.deemphasis_db(driver.steady_levels(every),
                                          driver.transition_levels(transitions, time_axis, traces))
    except (OSError, driver.BenchError, measure.MeasureError) as error:
        raise SweepError(f"{folder}: {error}")
    states = {(state["amp"], state["post"]): state for state in every}
    missing = [(amp, post) for amp in driver.AMPS for post in driver.POSTS if (amp, post) not in states]
    if missing:
        raise SweepError(f"{folder}: no state at amp and post {missing}")
    return DriverCodes(states, [float(value) for value in deemphasis])


# document

def number(value, digits=1):
    text = f"{value:.{digits}f}"
    return text[1:] if re.fullmatch(r"-0\.?0*", text) else text


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]


def lane_post(result):
    """The post code that the lane ran at, and whether it was the model's pick."""
    figures = result.figures
    if "post" not in figures:
        raise SweepError(f"lane run {result.job.name} prints no post")
    held = figures.get("lane_post")
    if result.job.post is not None and held != result.job.post:
        shown = "no code" if held is None else f"{held:g}"
        raise SweepError(f"lane run {result.job.name} held post {shown}, expected {result.job.post}")
    return int(figures["post"] if held is None else held)


def margin_plot(path, corners, lanes, rows, commit):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 4.5))
    for corner in corners:
        points = sorted((lane_post(result), result.figures["eye_height_mvppd"], result.job.post is None)
                        for result in lanes if result.job.corner == corner)
        if not points:
            continue
        line, = axes.plot([point[0] for point in points], [point[1] for point in points], "o-", label=corner)
        presets = [point for point in points if point[2]]
        axes.plot([point[0] for point in presets], [point[1] for point in presets], "s", markersize=11,
                  markerfacecolor="none", color=line.get_color())
        modelled = sorted((lane_post(result), result.figures["model_eye_height_mvppd"])
                          for result in lanes if result.job.corner == corner)
        axes.plot([point[0] for point in modelled], [point[1] for point in modelled], "x:",
                  color=line.get_color(), label=f"{corner}, model")
    for row in rows:
        if "min" in row:
            axes.axhline(row["min"], color="black", linestyle="--", linewidth=1)
            axes.annotate(f"limit at {', '.join(row.get('corners', corners))}", (11, row["min"]),
                          ha="right", va="bottom", fontsize=8)
    axes.set_xlabel("post code")
    axes.set_ylabel("far-end eye height, mVppd")
    axes.set_xticks(list(driver.POSTS))
    axes.set_ylim(bottom=0)
    axes.set_title(f"Far-end eye of the lane (dots) and the model's eye of the same bits (crosses)\n"
                   f"against post code, make sweep-codes on {commit}; squares mark the model's preset", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def changed_files(root, commits):
    """Files that differ between the first commit and each later one."""
    names = [commit.split()[0] for commit in commits]
    changed = set()
    for other in names[1:]:
        result = subprocess.run(["git", "-C", str(root), "diff", "--name-only", names[0], other],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise SweepError(f"git diff {names[0]} {other} failed: {result.stderr.strip()}")
        changed |= set(result.stdout.split())
    return sorted(changed)


# the files that a run reads; a change elsewhere (documents, tests) leaves its figures as they were
RUN_INPUTS = ("benches/", "cells/", "layout/", "rtl/", "spice/", "tellen/", "signoff/tellen", "Makefile")


def changed_since(root, commit):
    """Files that the runs read and that differ between commit and the tree's HEAD."""
    result = subprocess.run(["git", "-C", str(root), "diff", "--name-only", commit, "HEAD"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise SweepError(f"git diff {commit} HEAD failed: {result.stderr.strip()}")
    return sorted(name for name in result.stdout.split() if name.startswith(RUN_INPUTS))


def render(corners, results, codes, rows, plotted, commands=(), changed=None, later=None):
    lines = ["<!-- Generated by scripts/sweep_codes.py (make sweep-codes) from its runs. Do not edit by hand. -->",
             "", "# Code sweep", ""]
    started = [result for result in results if result.status != "not run"]
    finished = sorted(result.finished for result in results if result.finished)
    lines += ["The sweep runs the driver bench once without mismatch at each corner, which reads the output stage "
              "at every amp code (0 to 7) and post code (0 to 11), and the lane bench at the post code that the "
              "model picks and with the post code held at 0 and at 11. Each run is its own `signoff sim` command, "
              "as the table of runs gives it, with `--samples 0`. The lane trains as usual in every run, so only "
              "the post code differs from the model's pick.", ""]
    if len(commands) == 1:
        lines += [f"The sweep was started as `{commands[0]}`.", ""]
    elif commands:
        lines += ["The sweep was started in turn as:", "", *(f"- `{command}`" for command in commands), ""]
    commits = sorted({result.commit for result in started})
    if len(commits) == 1:
        lines += [f"Every run was made on commit {commits[0]}."]
    elif commits:
        lines += [f"The runs were made on commits {', '.join(commits)}, as the table of runs gives for each."]
        if changed is not None:
            lines += [f"Between them {', '.join(changed) if changed else 'no file'} changed."]
    if later:
        head, files = later
        lines += [f"Since the last of them, the project at {head} differs in these files that the runs read: "
                  f"{', '.join(files)}."]
    if len(set(finished)) > 1:
        lines += [f"They finished between {finished[0]} and {finished[-1]}."]
    elif finished:
        lines += [f"The one finished run ended at {finished[0]}."]
    else:
        lines += ["No run of the sweep finished."]
    lines.append("")

    lines += ["## Runs", ""]
    body = []
    for result in results:
        cpu = number(result.figures["cpu_s"], 0) if "cpu_s" in result.figures else ""
        text = result.status + (f" ({result.reason})" if result.reason else "")
        row = [result.job.name, f"`{result.job.shown()}`", text, "<br>".join(result.missed), cpu, result.finished]
        body.append(row + ([result.commit] if len(commits) > 1 else []))
    lines += table(["Run", "Command", "Status", "Rows missed", "CPU s", "Finished"] +
                   (["Commit"] if len(commits) > 1 else []), body)
    lines.append("")
    lines += ["`signoff sim` judges every row of a bench at the corner that it is given, so a row may be "
              "judged here at a corner at which the specification does not hold it.", ""]
    unrun = [result.job.name for result in results if result.status == "not run"]
    if unrun:
        lines += [f"Not run: {', '.join(unrun)}.", ""]
    if len(started) < len(results) or any(result.status != "finished" for result in started):
        lines += ["A run that failed or was stopped gives no figure below.", ""]

    lanes = [result for result in results if result.job.bench == "lane" and result.status == "finished"]
    lines += ["## Lane eye against post code", ""]
    if lanes:
        limits = "".join(f" The eye-height row asks at least {number(row['min'], 0)} mVppd at "
                         f"{', '.join(row.get('corners', corners))}." for row in rows if "min" in row)
        lines += ["Far-end eye of the transistor lane over the compared bits of PRBS7 at amp 7, with the model's "
                  f"eye height of the same bits at the same post code.{limits}", ""]
        body = []
        for corner in corners:
            for result in sorted((result for result in lanes if result.job.corner == corner),
                                 key=lambda result: lane_post(result)):
                figures = result.figures
                code = "preset" if result.job.post is None else f"held (the model picks {figures['post']:.0f})"
                body.append([corner, lane_post(result), code,
                             number(figures["eye_height_mvppd"]), f"{figures['eye_width_ui']:.3f}",
                             f"{figures['bit_errors']:.0f} of {figures['bits_compared']:.0f}",
                             number(figures["model_eye_height_mvppd"]),
                             f"{figures['energy_pj_per_bit']:.2f}"])
        lines += table(["Corner", "Post", "Code", "Eye height, mVppd", "Eye width, UI", "Bit errors",
                        "Model's eye, mVppd", "Energy, pJ/bit"], body)
        lines.append("")
        if plotted:
            lines += ["![Eye height against post code](sweep_margin.png)", ""]
    else:
        lines += ["No lane run finished, so there is no margin plot.", ""]

    lines += ["## Driver at every code", ""]
    if codes:
        lines += ["Static differential swing at each code, twice the pad level difference at data 1 (the driver "
                  "is its own mirror image without mismatch), in mVppd. A post code above 0 lowers the static "
                  "level, which is its de-emphasis.", ""]
        for corner in corners:
            if corner not in codes:
                continue
            states = codes[corner].states
            lines += [f"### {corner}", ""]
            lines += table(["amp", *(f"post {post}" for post in driver.POSTS)],
                           [[amp, *(number(2e3 * states[(amp, post)]["level"], 0) for post in driver.POSTS)]
                            for amp in driver.AMPS])
            lines += ["", "Output resistance of the high (P) and the low (N) pad at data 1, ohm:", ""]
            lines += table(["amp", *(f"post {post}" for post in driver.POSTS)],
                           [[amp, *(f"{states[(amp, post)]['rout_p']:.2f} / {states[(amp, post)]['rout_n']:.2f}"
                                    for post in driver.POSTS)] for amp in driver.AMPS])
            lines.append("")
        shown = [corner for corner in corners if corner in codes]
        lines += ["De-emphasis at each post code from the static levels, dB:", ""]
        lines += table(["post", *shown], [[post, *(number(codes[corner].deemphasis[post], 2) for corner in shown)]
                                          for post in driver.POSTS])
        lines.append("")
    else:
        lines += ["No driver run finished.", ""]
    return "\n".join(lines)


def report(root, folder, out, plot):
    corners, rows = read_config(root)
    results = [read_result(folder, job) for job in jobs_of(corners)]
    codes = {}
    for result in results:
        if result.job.bench == "driver" and result.status == "finished":
            try:
                codes[result.job.corner] = driver_codes(result.run)
            except SweepError as error:
                result.status, result.reason = "failed", f"figures printed, but its codes unread: {relative(str(error))}"
    lanes = [result for result in results if result.job.bench == "lane" and result.status == "finished"]
    if lanes:
        margin_plot(plot, corners, lanes, rows, ", ".join(sorted({result.commit for result in lanes})))
    command = folder / "command"
    commits = sorted({result.commit for result in results if result.commit})
    changed = changed_files(root, commits) if len(commits) > 1 else None
    later = None
    dated = sorted((result.finished, result.commit) for result in results if result.commit and result.finished)
    if dated:
        files = changed_since(root, dated[-1][1].split()[0])
        if files:
            later = (tree_commit(root), files)
    out.write_text(render(corners, results, codes, rows, bool(lanes),
                          command.read_text().splitlines() if command.is_file() else [], changed, later))
    done = sum(result.status == "finished" for result in results)
    print(f"sweep: {out} with {done} of {len(results)} runs finished")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the code sweep and write doc/sweep_codes.md.")
    parser.add_argument("step", choices=["run", "report"], help="run the sweep and report it, or report alone")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "sweep", help="runs (default build/sweep)")
    parser.add_argument("--corners", help="corners to run, in this order (default: every corner of the configuration)")
    parser.add_argument("--first", help="runs to start before the others, by name (lane_ss_hot_post0, driver_tt)")
    parser.add_argument("--runs", type=int, help="start only this many runs of the order, and leave the rest unrun")
    parser.add_argument("--parallel", type=int, default=3, help="runs at once (default 3)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "sweep_codes.md")
    parser.add_argument("--plot", type=Path, default=ROOT / "doc" / "sweep_margin.png")
    args = parser.parse_args(argv)
    try:
        if args.step == "run":
            corners, _ = read_config(ROOT)
            chosen = args.corners.split(",") if args.corners else corners
            unknown = [corner for corner in chosen if corner not in corners]
            if unknown:
                raise SweepError(f"corners {unknown} are not in {CONFIG}")
            jobs = jobs_of(chosen)
            first = args.first.split(",") if args.first else []
            names = [job.name for job in jobs]
            unknown = [name for name in first if name not in names]
            if unknown:
                raise SweepError(f"runs {unknown} are none of {names}")
            jobs.sort(key=lambda job: first.index(job.name) if job.name in first else len(first))
            args.folder.mkdir(parents=True, exist_ok=True)
            with open(args.folder / "command", "a") as record:
                record.write(shlex.join(["scripts/sweep_codes.py", *sys.argv[1:]]) + "\n")
            run_jobs(ROOT, args.folder, jobs[:args.runs], args.parallel)
        return report(ROOT, args.folder, args.out, args.plot)
    except SweepError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
