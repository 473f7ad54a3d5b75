"""Run folders of the model bench as a population run leaves them."""

GOOD_LOG = """deck model_front_end: 30.2 CPU-s
deck cmp_noise: 16.1 CPU-s
deck cmp_offset: 70.4 CPU-s
step_error_lsb = 0.0412
sndr_db = 60.912
sfdr_db = 80.004
enob = 9.826
dnl_lsb = 0.2931
inl_lsb = 0.3310
cpu_s = 119.4
"""

FRONT_END_FAILURE_LOG = """model: model_front_end: ngspice reported a failure (Error: Transient op failed, timestep too small), see model_front_end.log
"""

CUT_SHORT_LOG = """deck model_front_end: 31.0 CPU-s
deck cmp_noise: 15.8 CPU-s
step_error_lsb = 0.0377
"""


def write_runs(output, runs):
    """One folder a run under output/spec/model, each holding its command.log unless the text is None."""
    for (corner, sample), text in runs.items():
        folder = output / "spec" / "model" / f"{corner}_sample_{sample}"
        folder.mkdir(parents=True)
        if text is not None:
            (folder / "command.log").write_text(text)
