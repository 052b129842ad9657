"""Pending list"""

import pytest

from bisdat import pending


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_unbuilt_rows_pass(tmp_path, capsys):
    path = write(tmp_path, "# open items\n\nunbuilt:check:paths   no path checks yet\nunbuilt:cell:FA  no FA yet\n")
    assert pending.main([str(path)]) == 0
    assert "2 rows, 0 accuracy items" in capsys.readouterr().out


@pytest.mark.parametrize("key", [
    "bisdat:liberty:NAND2/tt_025C_0v60/present",
    "bisdat:reference",
    "bisdat:arcs:bisdat_nand2_1",
    "check:heldout-sigma",
    "bisdat:paths",
])
def test_accuracy_rows_fail(tmp_path, key):
    path = write(tmp_path, f"unbuilt:cell:FA  no FA yet\n{key}  missed by 7.1 %\n")
    assert pending.main([str(path)]) == 1


def test_accuracy_word_inside_a_name_is_not_a_check():
    assert not pending.accuracy("bisdat:liberty:arcsine_cell")
    assert pending.accuracy("bisdat:liberty:arcsine_cell/tt_025C_1v80/present")


def test_missing_list_fails(tmp_path):
    assert pending.main([str(tmp_path / "pending")]) == 2


def test_row_without_reason_fails(tmp_path):
    path = write(tmp_path, "unbuilt:cell:FA\n")
    assert pending.main([str(path)]) == 2


def test_project_list_reads(project_root):
    assert pending.read(project_root / "signoff" / "pending")
