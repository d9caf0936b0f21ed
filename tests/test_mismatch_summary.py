# Summary of a mismatch run, on run folders written here
import pytest

from almond import mismatch_summary

WHOLE = [0, 1, -1, 0, 2]
ANALOG = [0.1, 0.6, -0.7, -0.2, 1.4]
CROSSING = [48.0, 46.5, 49.0, 47.5, 50.0]


def write_run(root, imod="0.004", trim=True, link=True, drop=None):
    spec = root / "spec"
    # the nominal run has no sample number and is left out
    (spec / "trim" / f"tt_imod_{imod}").mkdir(parents=True)
    for sample, (whole, analog, crossing) in enumerate(zip(WHOLE, ANALOG, CROSSING), start=1):
        where = f"tt_imod_{imod}_sample_{sample}"
        if trim:
            folder = spec / "trim" / where
            folder.mkdir(parents=True)
            lines = [f"code_error_signed_lsb = {whole}", f"analog_error_lsb = {analog}", "lsb_mv = 4.61"]
            if drop and sample == 3:
                lines = [line for line in lines if not line.startswith(drop)]
            (folder / "command.log").write_text("\n".join(lines) + "\n")
        if link:
            folder = spec / "link" / where
            folder.mkdir(parents=True)
            (folder / "post.log").write_text(f"crossing_pct = {crossing}\neye_height_pct = 93.5\n")
            (folder / "run.log").write_text(f"off_pct = {1 + sample / 10}\n")
    return root


def test_summary_known(tmp_path):
    rows = mismatch_summary.summarise(write_run(tmp_path))[4.0]
    assert rows["samples, trim"] == "5"
    assert rows["code error, samples at each code"] == "-1:1 +0:2 +1:1 +2:1"
    # mean 0.4, sample standard deviation of 0, 1, -1, 0, 2 is sqrt(5.2 / 4)
    assert rows["code error, mean and sigma (LSB)"] == "+0.40, 1.14"
    assert rows["code error, worst (LSB)"] == "+2"
    assert rows["analog error, worst (LSB)"] == "+1.40"
    assert rows["crossing, lowest to highest (%)"] == "46.50 to 50.00"
    assert rows["crossing, samples below 47%"] == "1"
    assert rows["off-side share, highest (%)"] == "1.50"


def test_summary_trim_alone(tmp_path):
    rows = mismatch_summary.summarise(write_run(tmp_path, link=False))[4.0]
    assert "samples, link" not in rows and rows["samples, trim"] == "5"


def test_missing_figure_fails(tmp_path):
    with pytest.raises(mismatch_summary.SummaryError, match="analog_error_lsb"):
        mismatch_summary.summarise(write_run(tmp_path, drop="analog_error_lsb"))


def test_run_without_samples_fails(tmp_path):
    (tmp_path / "spec" / "trim" / "tt_imod_0.004").mkdir(parents=True)
    with pytest.raises(mismatch_summary.SummaryError, match="no sample folders"):
        mismatch_summary.summarise(tmp_path)


def test_main_reports_failure(tmp_path, capsys):
    assert mismatch_summary.main([str(tmp_path)]) == 1
    assert "mismatch_summary:" in capsys.readouterr().err
