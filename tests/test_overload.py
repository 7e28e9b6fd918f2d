"""Tests of the overload run-length choice"""
import numpy as np
import pytest

from gopshare import overload


def test_runs_of_both_end_codes():
    assert overload.longest_end_run([7, 15, 15, 0, 3, 15, 15]) == 3
    assert overload.longest_end_run([3, 15, 0, 15, 15, 2]) == 4


def test_no_end_code():
    assert overload.longest_end_run([1, 7, 14]) == 0


def test_empty_record_fails():
    with pytest.raises(ValueError):
        overload.longest_end_run([])


def test_dc_sign_follows_phase():
    assert np.all(overload.tone(-6.0, 0.0, 4, 0.3) > 0)
    assert np.all(overload.tone(-6.0, 0.0, 4, -0.3) < 0)


def test_run_length_clears_the_msa():
    worst = overload.worst_run(overload.MSA_DBFS, periods=2048)
    print(f"longest end-code run at {overload.MSA_DBFS} dBFS: {worst}")
    assert worst < overload.RUN_LENGTH


def test_full_scale_dc_latches():
    codes, _, _ = overload.ideal_loop.run(overload.tone(0.0, 0.0, 512, 0.3))
    assert overload.longest_end_run(codes) > overload.RUN_LENGTH


def test_rtl_uses_the_same_run_length():
    from pathlib import Path
    text = (Path(__file__).resolve().parents[1] / "rtl" / "intreset.sv").read_text()
    assert f"parameter int OVERLOAD_RUN = {overload.RUN_LENGTH}" in text
