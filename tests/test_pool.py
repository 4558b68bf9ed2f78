"""The job pool and its cache (architecture section 6; design review R6, R11)."""

import concurrent.futures
import subprocess

import pytest

from cerise import kit as kitmod
from cerise.spice import pool

DECK = """* cerise test deck
.include {NETLIST}
.param r=1k
vin in 0 pwl(0 0 10p 0 11p 1)
xr in out rc_part
c1 out 0 100f
.meas tran t50 when v(out)=0.5 rise=1
{EXTRA}
.control
tran 1p 1n
quit
.endc
.end
"""


def job(tmp_path, extra="", part="r1 a b 1k"):
    netlist = tmp_path / "part.spice"
    netlist.write_text(f".subckt rc_part a b\n{part}\n.ends\n")
    return pool.Job(pool.fill(DECK, NETLIST=netlist, EXTRA=extra), needs=("t50",))


def entries(runner):
    return sorted(runner.cache_dir.glob("*/*.json"))


def test_key_changes_with_included_file(tmp_path, runner):
    first = runner.key(job(tmp_path))
    again = runner.key(job(tmp_path))
    changed = runner.key(job(tmp_path, part="r1 a b 2k"))
    assert first == again
    assert first != changed


def test_key_ignores_comments_and_spaces(tmp_path, runner):
    plain = job(tmp_path)
    noisy = pool.Job("* another comment\n\n" + plain.deck.replace("c1 out 0 100f", "c1   out  0 100f"), needs=("t50",))
    assert runner.key(plain) == runner.key(noisy)


def test_hit_starts_no_ngspice(tmp_path, runner, kit, monkeypatch):
    (first,) = runner.run([job(tmp_path)])
    assert runner.started == 1
    second = pool.Pool(kit, build=runner.build, workers=1)

    def refuse(*args, **kwargs):
        raise AssertionError("a process was started on a cache hit")

    monkeypatch.setattr(subprocess, "run", refuse)
    monkeypatch.setattr(subprocess, "Popen", refuse)
    (again,) = second.run([job(tmp_path)])
    assert again == first
    assert second.started == 0 and second.hits == 1
    second.close()


def test_two_jobs_with_one_key_in_parallel(tmp_path, kit):
    """Two pools, each in its own thread, run the same deck: one good cache entry is left."""
    build = tmp_path / "build"
    pools = [pool.Pool(kit, build=build, workers=1) for _ in range(2)]
    with concurrent.futures.ThreadPoolExecutor(2) as threads:
        results = list(threads.map(lambda one: one.run([job(tmp_path)])[0], pools))
    for one in pools:
        one.close()
    assert results[0] == results[1]
    (entry,) = sorted((build / "cache").glob("*/*.json"))
    assert entry.read_text()
    assert not list((build / "cache").glob("*/*.tmp"))


def test_failed_meas_raises_and_is_not_cached(tmp_path, runner):
    bad = job(tmp_path, extra=".meas tran never when v(out)=2 rise=1")
    bad = pool.Job(bad.deck, needs=("t50", "never"))
    with pytest.raises(pool.RunError, match="deck.sp"):
        runner.run([bad])
    assert entries(runner) == []


def test_error_line_raises_and_is_not_cached(tmp_path, runner):
    bad = job(tmp_path, extra="xbad in out no_such_subckt")
    with pytest.raises(pool.RunError, match="deck.sp: .*rror"):
        runner.run([bad])
    assert entries(runner) == []


def test_missing_needed_figure_raises(tmp_path, runner):
    bad = pool.Job(job(tmp_path).deck, needs=("t50", "t80"))
    with pytest.raises(pool.RunError, match="no figure t80"):
        runner.run([bad])
    assert entries(runner) == []


def test_missing_kit_file_raises(tmp_path, runner):
    bad = pool.Job(job(tmp_path).deck.replace(str(tmp_path / "part.spice"), str(tmp_path / "gone.spice")), needs=("t50",))
    with pytest.raises(pool.RunError, match="gone.spice"):
        runner.run([bad])
    assert entries(runner) == []


def test_missing_file_of_the_kit_raises(tmp_path):
    fake = tmp_path / "pdk" / "ihp-sg13g2"
    fake.mkdir(parents=True)
    with pytest.raises(kitmod.KitError, match="missing file"):
        kitmod.kit(pdk_root=tmp_path / "pdk")


def test_unknown_kit_raises():
    with pytest.raises(kitmod.KitError, match="nokit"):
        kitmod.kit("nokit")


def test_caller_pdk_does_not_matter(tmp_path, kit, monkeypatch):
    """PDK=sky130A in the caller's environment: the ihp deck still runs (the pool sets PDK=ihp-sg13g2)."""
    from cerise import characterise, logic
    monkeypatch.setenv("PDK", "sky130A")
    corner = kitmod.corners()["tt_27"]
    cell = logic.load_cells(ports=characterise.netlist_ports(kit.cell_spice))["sg13g2_buf_8"]
    with pool.Pool(kit, build=tmp_path / "build", workers=1) as runner:
        (result,) = runner.run([characterise.delay_job(kit, corner, cell, cell.arcs()[0], "rise", 50e-12, (5e-15,))])
    assert 1e-12 < characterise.measure.cross_delay(result["points"][0]["tin"], result["points"][0]["t50"]) < 1e-9


def test_fill_refuses_missing_and_unused_values():
    with pytest.raises(pool.DeckError):
        pool.fill("x {A} {b}", B=1)
    with pytest.raises(pool.DeckError):
        pool.fill("x {A}", A=1, B=2)
    assert pool.fill("x {A} {vdd}", A=1) == "x 1 {vdd}"


def test_include_loop_raises(tmp_path, runner):
    (tmp_path / "a.spice").write_text(".include b.spice\n")
    (tmp_path / "b.spice").write_text(".include a.spice\n")
    with pytest.raises(pool.RunError, match="includes itself"):
        runner.key(pool.Job(f".include {tmp_path / 'a.spice'}\n.end\n"))
