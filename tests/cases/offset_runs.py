"""Run logs of the two offset searches in the folders that signoff sim writes."""

from pathlib import Path

TEMPLATE = """"run 0: trials 0 0 0 0 V, above 1 1 1 1"
after_minus_mv = {after_minus}
after_plus_mv = {after_plus}
offset_lp_mv = {offset_lp}
offset_mv = {offset_ln}
search_runs = {runs}
"""


def write_run(folder, bench, where, after_minus, after_plus, offset_lp, offset_ln, runs):
    """A run log as a deck of either search prints it."""
    log = Path(folder) / "spec" / bench / where / "run.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(TEMPLATE.format(after_minus=after_minus, after_plus=after_plus, offset_lp=offset_lp,
                                   offset_ln=offset_ln, runs=runs))
    return log


def write_failed_run(folder, bench, where):
    """A run log of a search that stopped before it printed its thresholds."""
    log = Path(folder) / "spec" / bench / where / "run.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text('"run 3: the transient stopped at 1.9e-07 s"\nsearch failed after 3 runs\n')
    return log
