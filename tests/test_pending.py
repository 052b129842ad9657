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
    "bisdat:liberty:bisdat_svt__nand2_1/tt_025C_0v60/present",
    "bisdat:liberty:tt_025C_0v60/present",
    "bisdat:liberty:arcsine_cell/tt_025C_1v80/present",
    "bisdat:liberty:some_warning",
    "bisdat:logic:x",
    "bisdat:logic",
    "unbuilt:check:*",
])
def test_allowed_rows_pass(tmp_path, capsys, key):
    path = write(tmp_path, f"{key}  delay misses 7.1 % at slew 0.3 ns\n")
    assert pending.main([str(path)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "pending: 1 rows, 0 accuracy items"


@pytest.mark.parametrize("key, why", [
    ("bisdat:reference", "accuracy check reference"),
    ("bisdat:arcs:bisdat_nand2_1", "accuracy check arcs"),
    ("bisdat:unseen:x", "accuracy check unseen"),
    ("open:step:tt_025C_0v60", "accuracy check step"),
    ("check:heldout-sigma", "accuracy check heldout-sigma"),
    ("bisdat:paths", "accuracy check paths"),
    ("bisdat:kit-median:tt_025C_1v80", "accuracy check kit-median"),
    ("open:stats:lognormal-fit", "accuracy check stats"),
    ("open:statistics:nand2", "accuracy check statistics"),
    ("open:tails:inv_1/tt_025C_0v60", "accuracy check tails"),
    ("open:sigma:x", "accuracy check sigma"),
    ("open:mean-shift:x", "accuracy check mean-shift"),
    ("open:skewness:x", "accuracy check skewness"),
    ("open:lvf:moment-surface", "accuracy check lvf"),
    ("bisdat:liberty:*", "wildcard"),
    ("bisdat:*", "wildcard"),
    ("*:liberty:x/tt_025C_1v80/present", "wildcard"),
    ("bisdat:liberty:inv_1/*", "wildcard"),
    ("bisdat:liberty", "check-level row"),
    ("bisdat:liberty:", "check-level row"),
    ("bisdat", "no check part"),
    ("bisdat:", "no check part"),
    ("bisdat:liberty:/present", "presence item"),
    ("bisdat:liberty:a//present", "presence item"),
    ("bisdat:liberty:/tt_025C_1v80/present", "presence item"),
    ("bisdat:liberty:a/b/c/present", "presence item"),
])
def test_failing_rows_fail_with_their_reason_on_stderr(tmp_path, capsys, key, why):
    path = write(tmp_path, f"unbuilt:cell:FA  no FA yet\n{key}  missed by 7.1 %\n")
    assert pending.main([str(path)]) == 1
    out, err = capsys.readouterr()
    assert out.splitlines()[-1] == "pending: 2 rows, 1 accuracy items"
    [line] = err.splitlines()
    assert line.startswith(f"pending: accuracy item on the list: {key} (") and why in line


def test_present_row_next_to_an_accuracy_row_fails(tmp_path, capsys):
    path = write(tmp_path, "bisdat:liberty:nand2_1/tt_025C_0v60/present  misses\nbisdat:arcs:nand2_1  misses\n")
    assert pending.main([str(path)]) == 1
    out, err = capsys.readouterr()
    assert out.splitlines()[-1] == "pending: 2 rows, 1 accuracy items"
    assert "bisdat:arcs:nand2_1" in err and "present" not in err


def test_accuracy_word_inside_a_name_is_not_a_check():
    assert not pending.accuracy("bisdat:liberty:arcsine_cell")
    assert not pending.accuracy("bisdat:liberty:arcsine_cell/tt_025C_1v80/present")


def test_missing_list_fails(tmp_path):
    assert pending.main([str(tmp_path / "pending")]) == 2


def test_row_without_reason_fails(tmp_path):
    path = write(tmp_path, "unbuilt:cell:FA\n")
    assert pending.main([str(path)]) == 2


def test_project_list_reads_and_passes(project_root, monkeypatch):
    assert pending.read(project_root / "signoff" / "pending")
    monkeypatch.chdir(project_root)
    assert pending.main(["signoff/pending"]) == 0


def test_list_that_is_not_utf8_fails_with_one_line(tmp_path, capsys):
    path = tmp_path / "pending"
    path.write_bytes(b"unbuilt:energy  the energy study of the later release \xe9 is not built\n")
    assert pending.main([str(path)]) == 2
    captured = capsys.readouterr()
    print(captured.err)
    assert captured.err == f"pending: {path}: not UTF-8 text (byte 54)\n" and not captured.out


def test_list_that_is_a_folder_fails(tmp_path, capsys):
    assert pending.main([str(tmp_path)]) == 2
    assert capsys.readouterr().err.strip() == f"pending: {tmp_path}: no pending list"


def test_a_byte_order_mark_is_not_part_of_the_first_key(tmp_path):
    path = tmp_path / "pending"
    path.write_text("unbuilt:energy  the energy study is not built\n", encoding="utf-8-sig")
    assert pending.read(path) == [("unbuilt:energy", "the energy study is not built")]
