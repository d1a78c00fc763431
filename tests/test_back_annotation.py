import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "back_annotation.py"
spec = importlib.util.spec_from_file_location("back_annotation", SCRIPT)
back_annotation = importlib.util.module_from_spec(spec)
spec.loader.exec_module(back_annotation)

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(HEADER + text)
    return path


def test_rows_side_by_side_with_the_change(tmp_path):
    schematic = write(tmp_path, "a.csv", "slope,tt,1.5,%,schematic\nslope,ff_hot,-2,%,schematic\n")
    extracted = write(tmp_path, "b.csv", "slope,tt,2.0,%,extracted\nslope,ff_hot,-3,%,extracted\n")
    text = back_annotation.table(back_annotation.read(schematic), back_annotation.read(extracted))
    lines = text.splitlines()
    assert lines[1].split() == ["Row", "Corner", "Unit", "Schematic", "Extracted", "Change"]
    assert "slope  ff_hot  %     -2         -3         -1" in text
    assert "slope  tt      %     1.5        2          0.5" in text


def test_worst_sample_stands_for_its_corner(tmp_path):
    path = write(tmp_path, "a.csv", "m,tt sample 1,0.5,%,schematic\nm,tt sample 2,-1.25,%,schematic\n"
                                    "m,tt sample 3,1.0,%,schematic\n")
    assert back_annotation.read(path) == {("m", "tt"): (-1.25, "%")}


def test_row_missing_on_one_side_says_not_run(tmp_path):
    schematic = write(tmp_path, "a.csv", "old,tt,1,mV,schematic\n")
    extracted = write(tmp_path, "b.csv", "new,tt,2,mV,extracted\n")
    text = back_annotation.table(back_annotation.read(schematic), back_annotation.read(extracted))
    assert "not run" in text.splitlines()[3] and "not run" in text.splitlines()[4]


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path, "a.csv", "slope,tt,n/a,%,schematic\n")
    with pytest.raises(SystemExit):
        back_annotation.read(path)


def test_empty_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        back_annotation.read(write(tmp_path, "a.csv", ""))
