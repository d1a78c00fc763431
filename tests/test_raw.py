import shutil
import subprocess

import numpy as np
import pytest

from kawmon.raw import RawFileError, read_raw
from records import NAMES, case_record, load_case, raw_bytes, transfer_events, write_raw

DECK = """raw format check
va a 0 pwl(0 0 1u 1 2u -0.5 3u 0)
r1 a b 1k
c1 b 0 1n
.control
set num_threads=1
tran 10n 3u
write {path} v(a) v(b)
.endc
.end
"""


@pytest.fixture
def record_file(tmp_path):
    case = load_case("transfer_4v_rect.json")
    time, waves = case_record(case, transfer_events(case))
    return write_raw(tmp_path / "transfer.raw", time, waves)


def header_and_data(content):
    split = content.index(b"Binary:\n") + len(b"Binary:\n")
    lines = content[:split].decode("ascii").splitlines()
    kept = [line for line in lines if not line.startswith(("Title:", "Date:", "Command:"))]
    return kept, content[split:]


def test_writer_matches_ngspice(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice must be on PATH"
    raw = tmp_path / "check.raw"
    deck = tmp_path / "check.sp"
    deck.write_text(DECK.format(path=raw))
    subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True)

    record = read_raw(raw, vectors={"a": "v(a)", "b": "v(b)"})
    assert record.time[-1] == pytest.approx(3e-6)
    assert np.interp(1e-6, record.time, record.waves["a"]) == pytest.approx(1.0)

    ours = raw_bytes(record.time, {"v(a)": record.waves["a"], "v(b)": record.waves["b"]})
    assert header_and_data(ours) == header_and_data(raw.read_bytes())


def test_reads_every_bench_vector(record_file):
    record = read_raw(record_file)
    assert set(record.waves) == set(NAMES)
    assert record.time.size == record.waves["out"].size


def test_names_match_in_any_case(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    waves = {key: np.full_like(time, 0.5) for key in NAMES}
    upper = {key: name.upper() for key, name in NAMES.items()}
    record = read_raw(write_raw(tmp_path / "upper.raw", time, waves, names=upper))
    assert record.waves["vrest"][0] == 0.5


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="nowhere.raw: no such file"):
        read_raw(tmp_path / "nowhere.raw")


def test_truncated_file(record_file):
    content = record_file.read_bytes()
    record_file.write_bytes(content[:-100])
    with pytest.raises(RawFileError, match="transfer.raw: not a readable raw file"):
        read_raw(record_file)


def test_empty_file(record_file):
    record_file.write_bytes(b"")
    with pytest.raises(RawFileError, match="transfer.raw: not a readable raw file"):
        read_raw(record_file)


@pytest.mark.parametrize(
    "old, new",
    [
        (b"No. Variables: 7", b"No. Variables: seven"),
        (b"No. Points:", b"Points:"),
        (b"Title:", b"\xff\xfe\x00T"),
    ],
)
def test_garbled_header(record_file, old, new):
    content = record_file.read_bytes()
    assert old in content
    record_file.write_bytes(content.replace(old, new, 1))
    with pytest.raises(RawFileError, match="transfer.raw: not a readable raw file"):
        read_raw(record_file)


def test_missing_vector(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    waves = {key: np.zeros_like(time) for key in NAMES if key != "sel"}
    path = write_raw(tmp_path / "nosel.raw", time, waves)
    with pytest.raises(RawFileError, match=r"nosel.raw: missing vector v\(sel\)"):
        read_raw(path)


def test_nan_in_vector(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    waves = {key: np.zeros_like(time) for key in NAMES}
    waves["out"][4] = np.nan
    path = write_raw(tmp_path / "nan.raw", time, waves)
    with pytest.raises(RawFileError, match=r"nan.raw: vector v\(out\) holds NaN"):
        read_raw(path)


def test_time_running_backwards(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    time[[5, 6]] = time[[6, 5]]
    waves = {key: np.zeros_like(time) for key in NAMES}
    path = write_raw(tmp_path / "back.raw", time, waves)
    with pytest.raises(RawFileError, match="back.raw: time runs backwards"):
        read_raw(path)
