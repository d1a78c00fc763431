from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead

BENCH_VECTORS = {
    "src": "v(src)",
    "out": "v(out)",
    "sel": "v(sel)",
    "rng": "v(rng)",
    "vdd": "v(vdd)",
    "vrest": "v(vrest)",
}
READY_VECTORS = {**BENCH_VECTORS, "ready": "v(ready)"}
STEP_VECTORS = {
    "src": "v(src)",
    "store": "v(store)",
    "hold": "v(hold)",
}


class RawFileError(Exception):
    pass


@dataclass(frozen=True)
class Record:
    path: Path
    time: np.ndarray
    waves: dict[str, np.ndarray]  # keyed by the names of BENCH_VECTORS


def read_raw(path, vectors=BENCH_VECTORS):
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such file")

    # spicelib raises a mix of its own, key and value errors on a bad file
    try:
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
        names = raw.get_trace_names() if raw.plots else []
    except Exception as error:
        raise RawFileError(f"{path}: not a readable raw file ({error})") from error
    if not names:
        raise RawFileError(f"{path}: not a readable raw file (no plot found)")

    by_name = {name.casefold(): name for name in names}
    wanted = {"time": "time", **vectors}
    missing = [spice for spice in wanted.values() if spice.casefold() not in by_name]
    if missing:
        raise RawFileError(f"{path}: missing vector {', '.join(missing)}")

    # LOAD AND CHECK
    waves = {}
    for key, spice in wanted.items():
        try:
            data = np.asarray(raw.get_wave(by_name[spice.casefold()]))
        except Exception as error:
            raise RawFileError(f"{path}: cannot read vector {spice} ({error})") from error
        if np.iscomplexobj(data):
            raise RawFileError(f"{path}: vector {spice} is complex, a transient record was expected")
        data = data.astype(float)
        if not np.all(np.isfinite(data)):
            raise RawFileError(f"{path}: vector {spice} holds NaN or infinite values")
        waves[key] = data

    time = waves.pop("time")
    if time.size < 2:
        raise RawFileError(f"{path}: record has {time.size} points")
    step = np.diff(time)
    if np.any(step < 0):
        where = time[np.flatnonzero(step < 0)[0]]
        raise RawFileError(f"{path}: time runs backwards after {where:.6g} s")
    if time[-1] <= time[0]:
        raise RawFileError(f"{path}: time does not advance")
    return Record(path, time, waves)
