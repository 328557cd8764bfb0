# ------------------------------------------------------------------------------
# test_adc_runs.py  summary of many whole-converter runs
# ------------------------------------------------------------------------------
from pyramp.adc_runs import broken, main, summary

CLEAN_LOG = "trim = 72\nerror_lsb = 0.5\ncal_fail = 0\n"
CLEAN_POST = "cosim_behind_steps = 27\ncosim_past_events = 0\nframes_checked = 14\nframe_errors = 0\n"


def make_run(folder, log=CLEAN_LOG, post=CLEAN_POST):
    folder.mkdir()
    (folder / "run.log").write_text(log)
    (folder / "post.log").write_text(post)
    return folder


def test_clean_run(tmp_path):
    row = summary(make_run(tmp_path / "tt"))
    assert row == {"trim": 72, "error_lsb": 0.5, "cal_fail": 0, "frame_errors": 0,
                   "cosim_behind_steps": 27, "cosim_past_events": 0}
    assert not broken(row)


def test_frame_error_breaks_a_run(tmp_path):
    row = summary(make_run(tmp_path / "ff_hot_3", post=CLEAN_POST.replace("frame_errors = 0", "frame_errors = 7")))
    assert broken(row)


def test_run_without_post_is_broken(tmp_path):
    folder = tmp_path / "ss_cold_12"
    folder.mkdir()
    (folder / "run.log").write_text(CLEAN_LOG)
    row = summary(folder)
    assert row["frame_errors"] is None
    assert broken(row)


def test_exit_code_counts_every_run(tmp_path, capsys):
    good = make_run(tmp_path / "tt")
    bad = make_run(tmp_path / "ff_hot_14", log="trim = 72\n")
    assert main(["adc_runs", str(good), str(bad)]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "2 runs, 1 broken: ff_hot_14"
    assert main(["adc_runs", str(good)]) == 0
