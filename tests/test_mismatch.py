# ==============================================================================
# test_mismatch.py   Tests of the mismatch sample figures
# ==============================================================================

import os

import pytest

from porci.mismatch import collect, read_sample, run_folder, summarise

LOG = """trim pass 1 lload 1.69662E-05 ratio 1.00057
iddq                =  2.001150e-05 from=  3.000000e-06 to=  4.000000e-06
iddq_ua = 2.0011503126e+01
valid = 1.0000000000e+00
err_rel = 1.1946323301e-02
err_pct = -2.687064361e-02
dc_err_rel = 1.1937988252e-02
"""

NO_FIGURE = """iddq_ua = 2.1500000000e+01
valid = 0.0000000000e+00
"""


def write_log(root, sample, text, load=20e-6):
    folder = run_folder(str(root), "chop", "tt", load, sample)
    os.makedirs(folder)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(text)


# ------------------------------------------------------------------------------
# Run folders and logs
# ------------------------------------------------------------------------------
def test_run_folder_names_follow_signoff():
    assert run_folder("spec", "copy", "tt", 20e-6, 16) == os.path.join(
        "spec", "copy", "tt_iload_2e-05_sample_16")
    assert run_folder("spec", "chop", "tt", 5e-6, 0) == os.path.join("spec", "chop", "tt_iload_5e-06")


def test_figures_of_a_log():
    figures = read_sample(LOG)
    assert figures["err_rel"] == pytest.approx(1.1946323301e-02)
    assert figures["err_pct"] == pytest.approx(-2.687064361e-02)


def test_a_run_without_figures_is_a_miss_not_a_zero():
    assert read_sample(NO_FIGURE) is None
    assert read_sample("") is None


@pytest.mark.parametrize("text", [
    LOG.replace("err_pct = -2.687064361e-02", "err_pct = -2.6870#4361e-02"),
    LOG.replace("err_pct = -2.687064361e-02", "err_pct = nan"),
    LOG.replace("err_pct = -2.687064361e-02\n", ""),
    LOG + "err_rel = 0.5\n",
])
def test_garbled_log_fails(text):
    with pytest.raises(ValueError):
        read_sample(text)


def test_collect_marks_missing_runs(tmp_path):
    write_log(tmp_path, 1, LOG)
    write_log(tmp_path, 3, NO_FIGURE)
    found = collect(str(tmp_path), "chop", "tt", 20e-6, 3)
    assert found[0]["err_pct"] == pytest.approx(-2.687064361e-02)
    assert found[1] is None
    assert found[2] is None


def test_collect_fails_on_a_garbled_log(tmp_path):
    write_log(tmp_path, 1, LOG.replace("err_rel = 1.1946323301e-02", "err_rel = 1.19.4"))
    with pytest.raises(ValueError):
        collect(str(tmp_path), "chop", "tt", 20e-6, 1)


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------
def sample(pct, rel):
    return {"err_pct": pct, "err_rel": rel}


def test_sigma_is_the_sample_standard_deviation():
    # 1, 2, 3, 4: mean 2.5, squares 5 over 3
    summary = summarise([sample(1.0, 0.2), sample(2.0, 0.4), sample(3.0, 0.6), sample(4.0, 1.2)])
    assert summary.sigma == pytest.approx((5.0 / 3.0) ** 0.5)
    assert summary.mean == pytest.approx(2.5)
    assert summary.outside == 1
    assert summary.missed == 0


def test_a_miss_counts_against_the_limit_and_not_in_the_sigma():
    summary = summarise([sample(1.0, 0.2), None, sample(3.0, 0.6)])
    assert summary.count == 3
    assert summary.missed == 1
    assert summary.beyond == 1
    assert summary.sigma == pytest.approx(2 ** 0.5)


def test_no_sigma_from_one_figure():
    summary = summarise([sample(1.0, 0.2), None])
    assert summary.sigma is None
    assert summary.beyond == 1


@pytest.mark.parametrize("samples", [
    [],
    [sample(1.0, 0.2), {"err_pct": 2.0}],
    [sample(1.0, 0.2), sample(float("inf"), 0.3)],
])
def test_bad_samples_fail(samples):
    with pytest.raises(ValueError):
        summarise(samples)
