"""Crossing runs of process, supply and temperature"""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/incline_hold.toml"
OUT = os.path.join("build", "crossings")
PARALLEL = 2

BENCHES = {
    "stage_transfer": ["hold_error_pct", "gain_error_pct", "vocm_error_mv", "idd_ma"],
    "stage_memory": ["memory_pct"],
    "stage_step": ["settle_error_pct", "cm_error_mv"],
    "loop_dm": ["phase_margin_deg"],
    "loop_cm": ["phase_margin_deg"],
}
SETTINGS = [
    ("ff_hot", "vdd=1.14"),
    ("ss_cold", "vdd=1.26"),
    ("ff_hot", "temp=0"),
    ("ss_hot", "vdd=1.26"),
]
TRIODE_CORNERS = ["sf_cold", "fs_cold"]
TRIODE_FIGURES = ["margin_mv", "output_cm_v"]
FIGURE = re.compile(r"([A-Za-z_][A-Za-z_0-9]*) *= *([-+0-9.eE]+)")


def run(job):
    """Run one bench at one setting and return its figures, its rows and any failure."""
    bench, corner, at = job
    if at:
        label = f"{bench}_{corner}_{at.replace('=', '_').replace('.', 'v')}"
        command = ["signoff", "sim", CONFIG, bench, "-j", "1", "--corner", corner, "--at", at,
                   "--samples", "0", "--out", os.path.join(OUT, label)]
    else:
        command = ["scripts/run_block.sh", bench, corner]
    print(f"crossings: start {bench} at {corner} {at}".rstrip(), flush=True)
    environment = dict(os.environ, BLOCK_RUNS=os.path.join(ROOT, OUT, "blocks"))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)
    text = result.stdout + result.stderr
    figures = {name: float(value) for name, value in FIGURE.findall(text)}
    rows = [line for line in text.splitlines() if line.startswith("row ")]
    failure = None
    if result.returncode != 0:
        failure = f"exit {result.returncode}"
    elif not figures:
        failure = "no figures"
    print(f"crossings: done {bench} at {corner} {at}".rstrip() + (f", {failure}" if failure else ""), flush=True)
    return figures, rows, failure, text


def main():
    jobs = [(bench, corner, at) for corner, at in SETTINGS for bench in BENCHES]
    jobs += [("cmfb_triode", corner, "") for corner in TRIODE_CORNERS]
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        results = list(pool.map(run, jobs))

    # Print one table
    failed = 0
    print()
    print("| Bench | Corner | Setting | Figures | Rows |")
    print("|---|---|---|---|---|")
    for (bench, corner, at), (figures, rows, failure, text) in zip(jobs, results):
        wanted = BENCHES.get(bench, TRIODE_FIGURES)
        missing = [name for name in wanted if name not in figures]
        if failure or missing:
            failed += 1
            reason = failure or f"no {', '.join(missing)}"
            tail = text.strip().splitlines()[-1:] or [""]
            print(f"| {bench} | {corner} | {at or '1.14 V, 0 C'} | failed: {reason} ({tail[0]}) | |")
            continue
        shown = ", ".join(f"{name} {figures[name]:.4g}" for name in wanted)
        verdicts = "; ".join(re.sub(r"^row (\S+), (met|missed).*", r"\1 \2", row) for row in rows)
        print(f"| {bench} | {corner} | {at or '1.14 V, 0 C'} | {shown} | {verdicts} |")
    if failed:
        print(f"crossings: {failed} of {len(jobs)} runs failed")
        sys.exit(1)
    print(f"crossings: {len(jobs)} runs done")


if __name__ == "__main__":
    main()
