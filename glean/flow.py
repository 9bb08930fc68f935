# ----------------------------------------------------------------------
# flow.py    Run the OpenROAD flow scripts on the routed block
# ----------------------------------------------------------------------

import argparse
import datetime
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

STAGE_LINE = re.compile(r"Running (\S+), stage (\S+)")
TAIL_LINES = 40
RECORD     = "flow_run.json"

# make's own settings, which would reach the flow's make through the environment
MAKE_VARIABLES = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")


class FlowError(Exception):
    """A flow run that could not start or did not finish."""


def git_state(root):
    """The commit of root's work tree, marked where its sources have changes, or why no
    commit is known.

    Reports under reports/ are what the runs write, so their changes are not
    counted.
    """
    try:
        commit = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True)
        status = subprocess.run(["git", "-C", str(root), "status", "--porcelain",
                                 "--untracked-files=no", "--", ":(top)", ":(top,exclude)reports"],
                                capture_output=True, text=True)
    except FileNotFoundError:
        return "unknown (no git on PATH)"
    if commit.returncode != 0 or status.returncode != 0:
        return "unknown (not a git work tree)"
    changed = " with uncommitted changes to its sources" if status.stdout.strip() else ""
    return commit.stdout.strip() + changed


def flow_environment(cores):
    environment = {name: value for name, value in os.environ.items()
                   if name not in MAKE_VARIABLES}
    environment["NUM_CORES"] = str(cores)
    return environment


def run_flow(flow_home, config, work, cores, variables, log, progress=print):
    """Run the flow into work, which is emptied first; the seconds it took.

    Every line the flow prints goes to log, and each stage's start to progress.
    """
    makefile = pathlib.Path(flow_home) / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"{makefile} does not exist, so FLOW_HOME is not the flow scripts' "
                        f"flow folder")
    if shutil.which("make") is None:
        raise FlowError("make is not on PATH")
    work = pathlib.Path(work).resolve()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    command = ["make", "-f", str(makefile), f"DESIGN_CONFIG={pathlib.Path(config).resolve()}",
               f"WORK_HOME={work}", *(f"{key}={value}" for key, value in variables.items())]
    start = time.monotonic()
    tail = []
    with open(log, "w", encoding="utf-8") as handle:
        handle.write(" ".join(command) + "\n")
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   env=flow_environment(cores), text=True, errors="replace")
        for line in process.stdout:
            handle.write(line)
            tail = (tail + [line.rstrip()])[-TAIL_LINES:]
            match = STAGE_LINE.search(line)
            if match:
                progress(f"flow: stage {match.group(2)} starts at {time.monotonic() - start:.0f} s")
        code = process.wait()
    seconds = time.monotonic() - start
    if code != 0:
        raise FlowError("\n".join(tail + [f"the flow stopped with exit code {code} after "
                                          f"{seconds:.0f} s; its output is in {log}"]))
    return seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the OpenROAD flow scripts on a block")
    parser.add_argument("--flow-home", required=True)
    parser.add_argument("--config", required=True, help="the block's config.mk")
    parser.add_argument("--work", required=True, help="the flow's WORK_HOME, emptied first")
    parser.add_argument("--cores", type=int, required=True)
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="a variable for the flow's make command line")
    args = parser.parse_args(argv)

    if args.cores < 1:
        print(f"flow: --cores must be at least 1, not {args.cores}", file=sys.stderr)
        return 2
    variables = {}
    for item in args.set:
        name, equals, value = item.partition("=")
        if not equals or not name:
            print(f"flow: --set needs NAME=VALUE, not '{item}'", file=sys.stderr)
            return 2
        variables[name] = value

    work = pathlib.Path(args.work)
    log = work.parent / f"{work.name}.log"
    commit = git_state(pathlib.Path(args.config).resolve().parent)
    date = datetime.date.today().isoformat()
    print(f"flow: the OpenROAD flow scripts on {args.config} with {args.cores} cores, "
          f"output in {log}", flush=True)
    try:
        seconds = run_flow(args.flow_home, args.config, work, args.cores, variables, log,
                           progress=lambda line: print(line, flush=True))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    record = {"seconds": round(seconds), "cores": args.cores, "date": date, "commit": commit}
    (work / RECORD).write_text(json.dumps(record) + "\n")
    print(f"flow: the flow took {seconds:.0f} s on {args.cores} cores")
    return 0


if __name__ == "__main__":
    sys.exit(main())
