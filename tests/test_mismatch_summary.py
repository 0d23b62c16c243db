import pytest

from analysis import mismatch_summary as summary

BOUNDS = {"vref_tc_ppm": 150.0, "vtemp_err_c": 3.0}


def write_sample(folder, number, text):
    log = folder / "spec" / "trim" / f"tt_sample_{number}" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


def figures(tc, error, code=16):
    return (f"ref_code = {code}\ntmp_code = {code}\ncode_margin = {min(code, 31 - code)}\n"
            f"vref_tc_ppm = {tc}\nvtemp_err_c = {error}\n")


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_and_spread_in_either_order(tmp_path, order):
    values = {1: (90.0, 0.5, 14), 2: (120.0, 2.0, 19)}
    for number in order:
        write_sample(tmp_path, number, figures(*values[number]))
    count, samples, failed = summary.summarise(tmp_path, BOUNDS)
    assert (count, failed) == (2, [])
    least, greatest, mean, sigma, worst = summary.spread(samples, "vref_tc_ppm")
    assert (least, greatest, mean, worst) == (90.0, 120.0, 105.0, "tt_sample_2")
    assert sigma == pytest.approx(21.2132, abs=1e-3)
    assert summary.spread(samples, "ref_code")[:2] == (14, 19)


def test_over_limit_and_rejected_samples_are_listed(tmp_path):
    write_sample(tmp_path, 1, figures(151.0, 0.5))
    write_sample(tmp_path, 2, figures(90.0, 3.2))
    write_sample(tmp_path, 3, "vref_mv = 350\ntrim: part rejected at tt: code out of range\n")
    count, samples, failed = summary.summarise(tmp_path, BOUNDS)
    assert count == 3 and sorted(samples) == ["tt_sample_1", "tt_sample_2"]
    reasons = dict(failed)
    assert "vref_tc_ppm = 151" in reasons["tt_sample_1"]
    assert "vtemp_err_c = 3.2" in reasons["tt_sample_2"]
    assert reasons["tt_sample_3"].startswith("trim: part rejected")


def test_crashed_or_garbled_samples_fail(tmp_path):
    write_sample(tmp_path, 1, "Segmentation fault\n")
    write_sample(tmp_path, 2, figures("nan", 0.5))
    with pytest.raises(summary.SummaryError, match="not finite"):
        summary.summarise(tmp_path, BOUNDS)
    assert summary.read_sample(tmp_path / "spec/trim/tt_sample_1/command.log")[1] == (
        "no figures and no reason in the log")


def test_no_samples_fails(tmp_path, capsys):
    assert summary.main([str(tmp_path)]) == 2
    assert "no sample logs" in capsys.readouterr().err


def test_limits_come_from_the_locked_rows():
    assert summary.limits() == BOUNDS
