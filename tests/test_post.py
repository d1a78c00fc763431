import os
import subprocess
import sys
from pathlib import Path

import pytest

from kawmon.raw import READY_VECTORS
from records import (
    burst_record,
    case_record,
    droop_record,
    function_events,
    load_case,
    transfer_events,
    write_raw,
)

ROOT = Path(__file__).resolve().parent.parent


def post(*args, folder=None):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(
        [sys.executable, "-m", "kawmon.post", *args], cwd=ROOT, env=env, capture_output=True, text=True
    )


def figures(stdout):
    lines = [line.split(" = ") for line in stdout.splitlines()]
    assert all(len(parts) == 2 for parts in lines), stdout
    return {name: float(value) for name, value in lines}


@pytest.fixture
def run_folder(tmp_path):
    transfer = load_case("transfer_4v_rect.json")
    function = load_case("function.json")
    write_raw(tmp_path / "transfer_4v_rect66.raw", *case_record(transfer, transfer_events(transfer)))
    write_raw(tmp_path / "function.raw", *case_record(function, function_events(function)))
    write_raw(tmp_path / "droop.raw", *droop_record(load_case("droop.json")))
    write_raw(tmp_path / "supply_burst_16v.raw", *burst_record(load_case("burst.json")), names=READY_VECTORS)
    return tmp_path


@pytest.mark.parametrize(
    "kind, file, case",
    [
        ("transfer", "transfer_4v_rect66.raw", "transfer_4v_rect.json"),
        ("function", "function.raw", "function.json"),
        ("droop", "droop.raw", "droop.json"),
        ("burst", "supply_burst_16v.raw", "burst.json"),
    ],
)
def test_prints_figures_from_signoff_dir(run_folder, kind, file, case):
    result = post(kind, file, folder=run_folder)
    assert result.returncode == 0, result.stderr
    expected = load_case(case)["expected"]
    printed = figures(result.stdout)
    assert list(printed) == list(expected)
    for name, value in expected.items():
        assert printed[name] == pytest.approx(value, abs=0.01), name


def test_file_relative_to_working_directory(run_folder):
    result = post("function", str(run_folder / "function.raw"))
    assert result.returncode == 0, result.stderr
    assert "captures = 3\n" in result.stdout


def test_truncated_file_exits_with_message(run_folder):
    path = run_folder / "droop.raw"
    path.write_bytes(path.read_bytes()[:5000])
    result = post("droop", "droop.raw", folder=run_folder)
    assert result.returncode == 1
    assert result.stdout == ""
    assert str(path) in result.stderr
    assert "not a readable raw file" in result.stderr


def test_measure_error_exits_with_message(run_folder):
    result = post("transfer", "function.raw", folder=run_folder)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "function.raw" in result.stderr
    assert "events in both ranges" in result.stderr


def test_missing_file_exits_with_message(run_folder):
    result = post("burst", "absent.raw", folder=run_folder)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "absent.raw: no such file" in result.stderr


def test_steps_reads_both_records(tmp_path):
    from kawmon.raw import STEP_VECTORS
    from records import step_record

    case = load_case("steps.json")
    for shape, name in (("rect", "steps_rect.raw"), ("decay", "steps_decay.raw")):
        time, src, store, hold = step_record(case, shape)
        write_raw(tmp_path / name, time, {"src": src, "store": store, "hold": hold}, names=STEP_VECTORS)
    result = post("steps", "steps_rect.raw", "steps_decay.raw", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    for name, value in case["expected"].items():
        assert printed[name] == pytest.approx(value, abs=0.01), name

    single = post("steps", "steps_rect.raw", folder=tmp_path)
    assert single.returncode == 1
    assert single.stdout == ""
    assert "decaying-pulse record" in single.stderr
