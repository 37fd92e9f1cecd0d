import pytest

from quietline import pending


def test_project_list_holds_no_accuracy_gate():
    rows = pending.read("signoff/pending")
    assert rows
    assert pending.problems(rows) == []


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_a_missed_arc_may_not_stand(tmp_path):
    rows = pending.read(write(tmp_path, "hdll:arcs:sky130_fd_sc_hdll__buf_8/tt_025C_1v80/delay/A-X/fall  6% over\n"))
    assert "accuracy gate" in pending.problems(rows)[0]


def test_kit_median_may_not_stand(tmp_path):
    rows = pending.read(write(tmp_path, "hd:reference:tt_025C_1v80/extracted  11% median\n"))
    assert pending.problems(rows)


def test_unseen_point_miss_may_not_stand(tmp_path):
    rows = pending.read(write(tmp_path, "quietline:verify:hd_buf_8_ring  held-out worst 7%\n"))
    assert pending.problems(rows)


def test_not_built_part_and_missing_cell_may_stand(tmp_path):
    text = ("quietline:verify:held_out  not built yet: the unseen-point check\n"
            "hd:liberty:sky130_fd_sc_hd__mux2_1/tt_025C_1v80/present  not characterised yet\n")
    assert pending.problems(pending.read(write(tmp_path, text))) == []


def test_duplicate_row_fails(tmp_path):
    text = "quietline:ladder:study  not built yet\nquietline:ladder:study  not built yet\n"
    assert "twice" in pending.problems(pending.read(write(tmp_path, text)))[0]


@pytest.mark.parametrize("text", ["quietline:ladder:study\n", "no key here at all\n", "a:b:c:d:e reason\n"])
def test_garbled_row_fails(tmp_path, text):
    with pytest.raises(pending.PendingError):
        pending.read(write(tmp_path, text))


def test_missing_list_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="missing"):
        pending.read(tmp_path / "pending")
