import pytest

from cerise import pending

CONFIG = '[[bench]]\nname = "kit"\n'


def broken(text, config=CONFIG, built=("sg13g2_buf_8",)):
    return pending.faults(pending.rows(text), pending.benches(config), built)


def test_accuracy_rows_fail():
    assert broken("cerise:arcs:sg13g2_buf_8  misses by a lot here")
    assert broken("cerise:reference:tt_27  median is too far")
    assert broken("cerise:spec:playback  not built yet here")
    assert not broken("cerise:liberty:sg13g2_a221oi_1/*/present  not characterised yet here")


def test_proof_row_with_its_bench_fails():
    assert broken("brief:proof:kit_drivers  driver fits not built yet")
    assert not broken("brief:proof:playback  reduced pi not built yet")


def test_left_out_rows_need_a_number():
    assert broken("cerise:liberty:sg13g2_buf_8/ss_125/present  left out, misses the arcs")
    assert not broken("cerise:liberty:sg13g2_buf_8/ss_125/present  left out: arcs 7.2 % at 2.5 ns")
    assert broken("brief:arc:sg13g2_buf_8/A/rise/tt_27  left out of the driver files")
    assert not broken("brief:arc:sg13g2_buf_8/A/rise/tt_27  left out: kit median 31 % here")
    assert not broken("brief:arc:*  an arc left out, with its measured error")


def test_garbled_rows_fail():
    with pytest.raises(pending.PendingError):
        pending.rows("brief:sim:x\n")
    with pytest.raises(pending.PendingError):
        pending.rows("brief:sim:x two words\n")
    with pytest.raises(pending.PendingError):
        pending.benches("[[bench]\n")


def test_main_reads_files(tmp_path, capsys):
    rows, config = tmp_path / "pending", tmp_path / "c.toml"
    rows.write_text("# comment\nbrief:model:tree  five node kinds not built\n")
    config.write_text(CONFIG)
    assert pending.main(rows, config) == 0
    rows.write_text("cerise:arcs:x  misses by a lot\n")
    assert pending.main(rows, config) == 1
    assert pending.main(tmp_path / "none", config) == 2
