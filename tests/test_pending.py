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


def test_a_playback_block_keeps_the_other_corners_and_the_characterise_block(tmp_path):
    path = tmp_path / "pending"
    text = pending.with_left_out("brief:miss:x  a listed miss of 1 %\n", [("brief:arc:a/A/positive_unate/tt_27", "left out: 2 %")])
    path.write_text(text)
    pending.write_block(path, pending.PLAYBACK, "/tt_27", [("brief:arc:b/B/negative_unate/playback_fall/tt_27", "left out 6 %")])
    pending.write_block(path, pending.PLAYBACK, "/ss_125", [("brief:arc:b/B/negative_unate/playback_rise/ss_125", "left out 7 %")])
    pending.write_block(path, pending.PLAYBACK, "/tt_27", [("brief:arc:c/C/negative_unate/playback_rise/tt_27", "left out 8 %")])
    found = path.read_text()
    assert [key for key, _ in pending.block_rows(found, pending.PLAYBACK)] == [
        "brief:arc:b/B/negative_unate/playback_rise/ss_125", "brief:arc:c/C/negative_unate/playback_rise/tt_27"]
    assert [key for key, _ in pending.block_rows(found, pending.CHARACTERISE)] == ["brief:arc:a/A/positive_unate/tt_27"]
    # The characterise block is written again above the playback block.
    again = pending.with_left_out(found, [("brief:arc:d/D/positive_unate/tt_27", "left out: 3 %")])
    assert again.index(pending.BEGIN) < again.index(pending.PLAYBACK[0])
    assert len(pending.block_rows(again, pending.PLAYBACK)) == 2
    pending.write_block(path, pending.PLAYBACK, "/tt_27", [])
    pending.write_block(path, pending.PLAYBACK, "/ss_125", [])
    assert pending.PLAYBACK[0] not in path.read_text()
    assert path.read_text().startswith("brief:miss:x")


def test_a_garbled_playback_block_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text(f"{pending.PLAYBACK[0]}\nbrief:arc:b/B/x/tt_27  left out 6 %\n")
    with pytest.raises(pending.PendingError, match="garbled"):
        pending.write_block(path, pending.PLAYBACK, "/tt_27", [])
    with pytest.raises(pending.PendingError, match="cannot be written"):
        pending.write_block(tmp_path / "missing", pending.PLAYBACK, "/tt_27", [])


def test_a_bad_row_names_its_list_and_its_line(tmp_path, capsys):
    path, config = tmp_path / "pending", tmp_path / "c.toml"
    config.write_text(CONFIG)
    text = pending.with_left_out("brief:model:tree  five node kinds not built\n",
                                 [("brief:arc:a/A/positive_unate/tt_27", "left out: 2 %")])
    path.write_text(text + "cerise:foo two\n")
    line = len(path.read_text().splitlines())
    said = f"{path}: line {line}: a row is KEY and a reason of three words or more: 'cerise:foo two'"
    assert pending.main(path, config) == 2
    assert capsys.readouterr().err == f"cerise pending: {said}\n"
    with pytest.raises(pending.PendingError) as caught:
        pending.with_left_out(path.read_text(), [], path=path)
    assert str(caught.value) == said
    # A row inside a block is named by its line in the list, too.
    path.write_text(text.replace("left out: 2 %", "two"))
    with pytest.raises(pending.PendingError, match=f"^{path}: line 4: "):
        pending.write_block(path, pending.PLAYBACK, "/tt_27", [])


def test_a_bad_configuration_is_named(tmp_path, capsys):
    path, config = tmp_path / "pending", tmp_path / "c.toml"
    path.write_text("brief:model:tree  five node kinds not built\n")
    config.write_text("[[bench]\n")
    assert pending.main(path, config) == 2
    assert capsys.readouterr().err.startswith(f"cerise pending: {config}: cannot be read: ")
