"""Stage-product check of the loop figure: H^5 of one stage against the loop bench."""
import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from datetime import date
from pathlib import Path

from jujgen.analysis import values
from jujgen.analysis.sizing import SimError

# (tag in the figure names, I_in in uA), as benches/loop_post.py and stage_post.py print them
CURRENTS = (("0p5", 0.5), ("5", 5.0), ("20", 20.0))
LOOP_FIGURES = tuple(name for tag, _ in CURRENTS for name in (f"gain_180_{tag}ua", f"fosc_{tag}ua_mhz"))
STAGE_FIGURES = tuple(name for tag, _ in CURRENTS for name in (f"gain5_180_{tag}ua", f"fosc5_{tag}ua_mhz"))

# The loop bench solves five stages in one matrix with a DC gain up to 1e26, while the
# stage bench solves one stage of a few 1e5 at most. We check the loop's gain and
# frequency at the 180 degree crossing against the stage bench's H^5.
GAIN_RATIO = 1.5
FREQ_TOL = 0.10
DEFAULT_CORNERS = ("tt_3v0_cold", "tt_5v0_cold")

PASS, FAIL, NOT_JUDGED = "pass", "FAIL", "not judged"


@dataclass
class Row:
    """One current at one corner: both benches' figures and the verdict."""
    corner: str
    tag: str
    i_ua: float
    gain_loop: float | None
    gain_stage: float | None
    f_loop: float | None
    f_stage: float | None
    verdict: str
    reason: str = ""


def compare(corner, loop, stage, loop_note="", stage_note=""):
    """Rows for every current from the loop and stage figures of one corner.

    loop and stage are dicts of figures as the benches print them; a note is
    the reason a bench gave none, for the table."""
    rows = []
    for tag, i_ua in CURRENTS:
        gl, fl = loop.get(f"gain_180_{tag}ua"), loop.get(f"fosc_{tag}ua_mhz")
        gs, fs = stage.get(f"gain5_180_{tag}ua"), stage.get(f"fosc5_{tag}ua_mhz")
        row = Row(corner, tag, i_ua, gl, gs, fl, fs, PASS)

        if gl is None or fl is None:
            row.verdict = NOT_JUDGED
            row.reason = "loop gave no figure" + (f" ({loop_note})" if loop_note else "")
        elif gs is None or fs is None:
            row.verdict = FAIL
            row.reason = "stage gave no figure" + (f" ({stage_note})" if stage_note else "")
        elif min(gl, fl, gs, fs) <= 0:
            row.verdict = FAIL
            row.reason = "a figure is not positive"
        else:
            misses = []
            if not 1 / GAIN_RATIO <= gs / gl <= GAIN_RATIO:
                misses.append(f"gain ratio {gs / gl:.3g} outside 1/{GAIN_RATIO:g} to {GAIN_RATIO:g}")
            if abs(fs / fl - 1) > FREQ_TOL:
                misses.append(f"frequency off by {100 * (fs / fl - 1):+.1f} %")
            if misses:
                row.verdict = FAIL
                row.reason = ", ".join(misses)
        rows.append(row)
    return rows


def corner_passes(rows):
    """True when no row failed and at least one current was compared."""
    return all(r.verdict != FAIL for r in rows) and any(r.verdict == PASS for r in rows)


def _num(x, fmt):
    return "-" if x is None else format(x, fmt)


def _ratio(a, b):
    return "-" if a is None or b is None or b <= 0 else f"{a / b:.3f}"


def table(rows):
    """Markdown table of the rows."""
    out = ["| corner | I_in (uA) | gain_180 loop | gain5_180 stage | stage / loop "
           "| fosc loop (MHz) | fosc5 stage (MHz) | stage / loop | verdict |",
           "|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        reason = r.reason.replace("|", "/")
        reason = reason if len(reason) <= 160 else reason[:157] + "..."
        verdict = r.verdict + (f": {reason}" if reason else "")
        out.append(f"| {r.corner} | {r.i_ua:g} | {_num(r.gain_loop, '.4g')} | {_num(r.gain_stage, '.4g')} "
                   f"| {_ratio(r.gain_stage, r.gain_loop)} | {_num(r.f_loop, '.4g')} "
                   f"| {_num(r.f_stage, '.4g')} | {_ratio(r.f_stage, r.f_loop)} | {verdict} |")
    return "\n".join(out)


def run_bench(config, bench, corner, out, schematic=True):
    """Run signoff sim for one bench at one corner on one core; its exit code.

    A non-zero exit is not raised here, because figures_at reads what the run
    left and says why a figure is missing."""
    cmd = ["signoff", "sim", str(config), bench] + (["--schematic"] if schematic else []) + [
        "--corner", corner, "-j", "1", "--out", str(out)]
    try:
        p = subprocess.run(cmd, capture_output=True, text=True)
    except FileNotFoundError:
        raise SimError("signoff is not on PATH")
    return p.returncode


def run_all(config, corners, out, jobs, schematic=True):
    """Both benches at every corner, up to jobs runs at once; {(bench, corner): exit code}.

    One signoff sim a corner, because signoff drops a row at every corner of the run
    when a single run of it fails."""
    pairs = [(bench, corner) for bench in ("loop", "stage") for corner in corners]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = {pair: pool.submit(run_bench, config, pair[0], pair[1], Path(out) / pair[0] / pair[1], schematic)
                for pair in pairs}
        return {pair: future.result() for pair, future in done.items()}


def figures_at(out, bench, corner, code=0):
    """(figures, note) of one bench at one corner from the values.csv of its run in out.
    The note says why a figure is missing: signoff leaves out a row whose run failed."""
    path = Path(out) / "spec" / "values.csv"
    exit_note = f"signoff sim exit {code}, " if code else ""
    try:
        runs = values.bench_figures(values.read(path), bench, corner)
    except values.ValuesError as e:
        return {}, f"{exit_note}{e}"

    figs = runs.get(None, {})
    names = LOOP_FIGURES if bench == "loop" else STAGE_FIGURES
    if all(name in figs for name in names):
        return figs, ""
    return figs, f"{exit_note}no row in {path}"


def main(argv=None):
    ap = argparse.ArgumentParser(
        prog="python -m jujgen.analysis.stagecheck", description=__doc__.splitlines()[0],
        epilog="A current where the loop bench gave no figure is reported as 'not judged'. "
               "The exit is 1 on any miss or missing stage figure, and also unless at least "
               "one current at every corner was compared.")
    ap.add_argument("--corner", nargs="+", action="extend",
                    help=f"signoff corners (default {' '.join(DEFAULT_CORNERS)})")
    ap.add_argument("--config", default="signoff/analysis.toml",
                    help="signoff configuration with rows for the loop and stage figures")
    ap.add_argument("--out", default="build/stagecheck", help="folder for signoff's run folders")
    ap.add_argument("-j", "--jobs", type=int, default=3,
                    help="signoff sim runs at once, each one corner on one core (default 3)")
    ap.add_argument("--extracted", action="store_true",
                    help="run both benches on the extracted netlists (default: the schematic)")
    a = ap.parse_args(argv)
    corners = list(dict.fromkeys(a.corner or DEFAULT_CORNERS))
    jobs = max(1, min(a.jobs, len(corners)))

    try:
        runs = run_all(a.config, corners, a.out, jobs, not a.extracted)
    except SimError as e:
        print(f"jujgen.analysis.stagecheck: {e}", file=sys.stderr)
        return 1

    view = "extracted" if a.extracted else "schematic"
    print(f"# jujgen.analysis.stagecheck, {view}, {date.today().isoformat()}")
    for bench in ("loop", "stage"):
        print(f"# {bench} at each corner C: signoff sim {a.config} {bench}{'' if a.extracted else ' --schematic'} "
              f"--corner C -j 1 --out {Path(a.out) / bench / 'C'}")
    print()
    rows = []
    failed = []
    for corner in corners:
        loop, loop_note = figures_at(Path(a.out) / "loop" / corner, "loop", corner, runs["loop", corner])
        stage, stage_note = figures_at(Path(a.out) / "stage" / corner, "stage", corner, runs["stage", corner])
        here = compare(corner, loop, stage, loop_note, stage_note)
        rows += here
        if not corner_passes(here):
            failed.append(corner)
    print(table(rows))
    print()
    for corner in corners:
        judged = [r for r in rows if r.corner == corner and r.verdict != NOT_JUDGED]
        state = "fails" if corner in failed else "passes"
        print(f"{corner}: {state}, {len(judged)} of {len(CURRENTS)} currents compared")
    if failed:
        print(f"jujgen.analysis.stagecheck: failed at {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
