import os
import subprocess
import sys
from pathlib import Path

import pytest

from host_records import idle_record
from kawmon.host import idle_figures
from kawmon.measure import MeasureError
from kawmon.raw import BENCH_VECTORS, READY_VECTORS
from records import load_case, run, write_raw

ROOT = Path(__file__).resolve().parent.parent


def post(*args, folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(
        [sys.executable, "-m", "kawmon.post", *args], cwd=ROOT, env=env, capture_output=True, text=True
    )


@pytest.fixture
def case():
    return load_case("host_idle.json")


@pytest.fixture
def idle_file(tmp_path, case):
    return write_raw(tmp_path / "host_idle.raw", *idle_record(case), names=READY_VECTORS)


# KNOWN BASELINES

def test_known_baselines(case):
    figures = run(idle_figures, *idle_record(case))
    expected = case["variants"][0]["expected"]
    assert list(figures) == list(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.01), name


@pytest.mark.parametrize("variant", range(2))
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_keeps_sign_in_both_orders(case, variant, reverse):
    figures = run(idle_figures, *idle_record(case, variant, reverse))
    expected = case["variants"][variant]["expected"]

    # Reversing the arms reverses every step, and leaves the worst baseline error as it was
    sign = -1 if reverse else 1
    assert figures["pos_baseline_step_mv"] == pytest.approx(sign * expected["pos_baseline_step_mv"], abs=0.01)
    assert figures["neg_baseline_step_mv"] == pytest.approx(sign * expected["neg_baseline_step_mv"], abs=0.01)
    assert figures["baseline_error_mv"] == pytest.approx(expected["baseline_error_mv"], abs=0.01)


# SEQUENCE CHECKS

def test_record_too_short_raises(case):
    case["record_us"] = case["short_record_us"]
    with pytest.raises(MeasureError, match="expected 4 arms, found 3"):
        run(idle_figures, *idle_record(case))


@pytest.mark.parametrize(
    "changes, message",
    [
        ({"arm_us": [0.5, 300.5, 700.5, 900.5]}, "re-arms every 300 us"),
        ({"select_first_edge_us": 60}, "no select-high reading within 50 us"),
        ({"select_first_edge_us": 10_000}, "no select-high reading"),
        ({"ready_high_us": 10}, "ready falls .* before the select-high reading"),
        ({"ready_at_start": True}, "starts with ready high"),
        ({"event_us": 150}, "pad event at 150"),
    ],
)
def test_bad_sequence_raises(case, changes, message):
    case.update(changes)
    with pytest.raises(MeasureError, match=message):
        run(idle_figures, *idle_record(case))


# POST SCRIPT

def test_post_prints_figures(idle_file, case):
    result = post("idle", idle_file.name, folder=idle_file.parent)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    expected = case["variants"][0]["expected"]
    assert list(lines) == list(expected)
    for name, value in expected.items():
        assert float(lines[name]) == pytest.approx(value, abs=0.01), name


def test_post_missing_file_fails(tmp_path):
    result = post("idle", "host_idle.raw", folder=tmp_path)
    assert result.returncode == 1
    assert "no such file" in result.stderr


def test_post_truncated_file_fails(idle_file):
    idle_file.write_bytes(idle_file.read_bytes()[:-100])
    result = post("idle", idle_file.name, folder=idle_file.parent)
    assert result.returncode == 1
    assert "not a readable raw file" in result.stderr


def test_post_garbled_file_fails(idle_file):
    content = bytearray(idle_file.read_bytes())
    content[:200] = b"\xff" * 200
    idle_file.write_bytes(bytes(content))
    result = post("idle", idle_file.name, folder=idle_file.parent)
    assert result.returncode == 1
    assert "not a readable raw file" in result.stderr


def test_post_without_ready_fails(tmp_path, case):
    time, waves = idle_record(case)
    del waves["ready"]
    path = write_raw(tmp_path / "host_idle.raw", time, waves, names=BENCH_VECTORS)
    result = post("idle", path.name, folder=tmp_path)
    assert result.returncode == 1
    assert "missing vector v(ready)" in result.stderr
