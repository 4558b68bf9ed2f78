import concurrent.futures
import dataclasses
import json
import os
import shutil
import signal
import subprocess
import threading
import time

import pytest

from cerise import kit as kitmod
from cerise.spice import pool
from conftest import KILLED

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


POINTS = """* cerise test deck: two points
vin in 0 pwl(0 0 10p 0 11p 1)
r1 in out 1k
c1 out 0 100f
.meas tran t50 when v(out)=0.5 rise=1
.control
foreach point 1 2
  echo "cerise_point = $point"
  tran 1p 1n
end
quit
.endc
.end
"""

WINDOW = """* cerise test deck: one window
.param tstop=1n tw=0.5n
.include {INCLUDE}
vin in 0 pwl(0 0 10p 0 11p 1)
r1 in out 1k
c1 out 0 100f
.meas tran q integ i(vin) from={FROM} to={TO}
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


def window_job(tmp_path, start, end, include=""):
    included = tmp_path / "window.spice"
    included.write_text(include + "\n")
    return pool.Job(pool.fill(WINDOW, INCLUDE=included, FROM=start, TO=end), needs=("q",))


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
    """A cache hit starts no ngspice simulation; the new pool's one `ngspice --version` is the only process."""
    (first,) = runner.run([job(tmp_path)])
    assert runner.started == 1
    second = pool.Pool(kit, build=runner.build, workers=1)
    real, asked = subprocess.Popen, []

    def version_only(args, *rest, **kwargs):
        if list(args)[1:] != ["--version"]:
            raise AssertionError("a process was started on a cache hit")
        asked.append(args)
        return real(args, *rest, **kwargs)

    monkeypatch.setattr(subprocess, "Popen", version_only)
    (again,) = second.run([job(tmp_path)])
    assert again == first
    assert second.started == 0 and second.hits == 1
    assert len(asked) == 1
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
    cell = logic.load_cells(ports=kitmod.netlist_ports(kit.cell_spice))["sg13g2_buf_8"]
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


# CACHE ENTRIES

def bad_entry(kind, good):
    """The text of a cache entry of one kind of fault, made from a good entry."""
    head, points = good["head"], good["points"]
    made = {
        "binary": lambda: b"\xff\xfe\x80\x00 not text",
        "empty": lambda: b"",
        "not json": lambda: b'{"head": {',
        "a list": lambda: b"[]",
        "no points": lambda: {"head": head},
        "a point that is no table": lambda: {"head": head, "points": [1.0, 2.0]},
        "points that are no list": lambda: {"head": head, "points": dict(enumerate(points))},
        "a value that is not finite": lambda: {"head": head, "points": [{**points[0], "t50": float("nan")}, points[1]]},
        "a value that is text": lambda: {"head": head, "points": [{**points[0], "t50": "1e-10"}, points[1]]},
        "a point short": lambda: {"head": head, "points": points[:1]},
        "a figure short at a point": lambda: {"head": head, "points": [{}, points[1]]},
        "a figure short": lambda: {"head": {}, "points": points},
        "points for a job without": lambda: {"head": head, "points": [head]},
    }[kind]()
    return made if isinstance(made, bytes) else json.dumps(made).encode()


@pytest.mark.parametrize("kind, plain", [
    ("binary", False), ("empty", False), ("not json", False), ("a list", False), ("no points", False),
    ("a point that is no table", False), ("points that are no list", False), ("a value that is not finite", False),
    ("a value that is text", False), ("a point short", False), ("a figure short at a point", False),
    ("a figure short", True), ("points for a job without", True)])
def test_bad_cache_entry_runs_again(tmp_path, runner, kind, plain):
    """An entry that a fresh run could not have given is discarded: the job runs again and its result is stored."""
    one = job(tmp_path) if plain else pool.Job(POINTS, needs=("t50",), points=("1", "2"))
    (first,) = runner.run([one])
    (path,) = entries(runner)
    path.write_bytes(bad_entry(kind, first))
    (again,) = runner.run([one])
    assert runner.started == 2 and runner.hits == 0
    assert again == first
    assert json.loads(path.read_text()) == first


def test_good_cache_entry_is_used(tmp_path, runner):
    one = pool.Job(POINTS, needs=("t50",), points=("1", "2"))
    (first,) = runner.run([one])
    (again,) = runner.run([one])
    assert again == first
    assert runner.started == 1 and runner.hits == 1


# NGSPICE VERSION

@pytest.mark.parametrize("memo", [b"\xff\xfe\x80 binary", b"not json {", b'["stamp", "version"]',
                                  b'{"stamp": [], "version": "ngspice-0"}'])
def test_version_is_asked_once_a_pool(tmp_path, kit, monkeypatch, memo):
    """Two keys of one pool start `ngspice --version` once; a second pool asks again; an old memo is not read."""
    clean = pool.Pool(kit, build=tmp_path / "clean", workers=1)
    expected = clean.key(job(tmp_path))
    build = tmp_path / "build"
    (build / "cache").mkdir(parents=True)
    (build / "cache" / "ngspice-version.json").write_bytes(memo)
    real, asked = subprocess.run, []

    def counting(args, *rest, **kwargs):
        asked.append(list(args)[1:])
        return real(args, *rest, **kwargs)

    monkeypatch.setattr(subprocess, "run", counting)
    first = pool.Pool(kit, build=build, workers=1)
    assert first.key(job(tmp_path)) == expected
    assert first.key(job(tmp_path, part="r1 a b 2k")) != expected
    assert asked == [["--version"]]
    second = pool.Pool(kit, build=build, workers=1)
    assert second.key(job(tmp_path)) == expected
    assert asked == [["--version"]] * 2


# MEASURE WINDOWS

@pytest.mark.parametrize("start, end", [("0.1n", "0.9n"), ("0.1n", "{tstop}"), ("0.1n", "{tstop*(1+0.5e-9)}")])
def test_window_within_the_transient_passes(tmp_path, runner, start, end):
    """A window inside, one that ends at the stop time, and one past it by float rounding alone."""
    (result,) = runner.run([window_job(tmp_path, start, end)])
    assert result["head"]["q"] < -1e-14


@pytest.mark.parametrize("start, end, word", [("1.5n", "2n", "from"), ("0.1n", "{tstop*(1+2e-9)}", "to"),
                                              ("0.1n", "1.000001n", "to")])
def test_window_past_the_transient_raises(tmp_path, runner, start, end, word):
    """ngspice prints 0 or clips such a window without a word; the pool fails the run instead."""
    with pytest.raises(pool.RunError, match=rf"deck.sp: measure q: {word}=.* past the transient's stop time 1e-09 s"):
        runner.run([window_job(tmp_path, start, end)])
    assert entries(runner) == []


@pytest.mark.parametrize("end, include, reason", [
    ("{tx}", "", "no .param tx"),
    ("{sqrt(tstop)}", "", "not plain arithmetic"),
    ("{tstop/0}", "", "no value"),
    ("tstop", "", "not a number"),
    ("{tw}", ".param tw=0.6n", "ngspice used to=6e-10 s, the deck asks to=5e-10 s")])
def test_window_that_cannot_be_checked_raises(tmp_path, runner, end, include, reason):
    """A window that the pool cannot evaluate, or that ngspice evaluates otherwise, fails the run."""
    with pytest.raises(pool.RunError, match=rf"deck.sp: .*{reason}"):
        runner.run([window_job(tmp_path, "0.1n", end, include)])
    assert entries(runner) == []


def test_window_follows_alterparam_at_reset():
    """alterparam takes effect at reset: the window is checked with the altered value, and a value altered without
    a reset is not taken."""
    deck = WINDOW.replace("tran 1p 1n", "alterparam tstop=2n\nreset\ntran 1p 1n")
    with pytest.raises(pool.RunError, match="measure q: to=2e-09 s lies past the transient's stop time 1e-09 s"):
        pool._windows(pool.fill(deck, INCLUDE="x.spice", FROM="0.1n", TO="{tstop}"), "deck.sp")
    deck = WINDOW.replace("tran 1p 1n", "alterparam tstop=2n\ntran 1p 1n")
    (window,) = pool._windows(pool.fill(deck, INCLUDE="x.spice", FROM="0.1n", TO="{tstop}"), "deck.sp")["q"]
    assert dict(window)["to"] == pytest.approx(1e-9, rel=1e-12, abs=0)


def test_window_of_each_reset_within_its_own_transient():
    """Two runs of one deck, the second with a longer stop time and window: each window within its own transient."""
    deck = WINDOW.replace("tran 1p 1n", "tran 1p 1n\nalterparam tstop=2n tw=1.5n\nreset\ntran 1p 2n")
    windows = pool._windows(pool.fill(deck, INCLUDE="x.spice", FROM="0.1n", TO="{tw}"), "deck.sp")
    assert [dict(window)["to"] for window in windows["q"]] == pytest.approx([0.5e-9, 1.5e-9], rel=1e-12, abs=0)
    late = WINDOW.replace("tran 1p 1n", "tran 1p 1n\nalterparam tw=1.5n\nreset\ntran 1p 1n")
    with pytest.raises(pool.RunError, match="to=1.5e-09 s lies past the transient's stop time 1e-09 s"):
        pool._windows(pool.fill(late, INCLUDE="x.spice", FROM="0.1n", TO="{tw}"), "deck.sp")


def test_window_without_a_tran_cannot_be_checked():
    deck = pool.fill(WINDOW, INCLUDE="x.spice", FROM="0.1n", TO="0.5n").replace("tran 1p 1n", "op")
    with pytest.raises(pool.RunError, match="deck.sp: cannot check the measure windows: the deck has no tran"):
        pool._windows(deck, "deck.sp")


def test_stored_result_of_a_window_past_the_transient_is_not_used(tmp_path, runner):
    """A result that older code stored for such a deck is discarded, and the run fails."""
    bad = window_job(tmp_path, "1.5n", "2n")
    path = runner.cache_dir / runner.key(bad)[:2] / f"{runner.key(bad)}.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"head": {"q": 0.0}, "points": []}))
    with pytest.raises(pool.RunError, match="measure q: from="):
        runner.run([bad])


# DEAD, HUNG AND PACKED RUNS

RUN_JOB = pool.run_job


def test_killed_ngspice_fails_its_job_and_the_pool_goes_on(tmp_path, kit, fake_ngspice):
    """An ngspice killed by a signal fails its job, naming its deck; the call's other jobs end, and the next call
    of the pool runs."""
    fake_ngspice(KILLED)
    with pool.Pool(kit, build=tmp_path / "build", workers=1) as runner:
        killer = pool.Job("* kill this run\n" + POINTS, needs=("t50",), points=("1", "2"))
        with pytest.raises(pool.RunError, match=r"^.*deck.sp: ngspice exited with -9$"):
            runner.run([killer])
        with pytest.raises(pool.RunError, match=r"deck.sp: ngspice exited with -9; 1 other jobs of the call failed too"):
            runner.run([killer, dataclasses.replace(killer, deck=killer.deck.replace("1k", "2k"))])
        with pytest.raises(pool.RunError, match="exited with -9"):
            runner.run([job(tmp_path, part="r1 a b 3k"), killer])
        assert len(entries(runner)) == 1
        (result,) = runner.run([job(tmp_path)])
    assert result["head"]["t50"] > 0


def kill_or_run(job, *args):
    """run_job, except that a job named `kill` kills the worker process that runs it."""
    if job.name == "kill":
        os.kill(os.getpid(), signal.SIGKILL)
    return RUN_JOB(job, *args)


def test_dead_worker_of_a_process_executor_raises(tmp_path, kit, monkeypatch):
    """With a process pool passed in, a worker process that dies fails its job by name; a job that runs through
    such an executor gives its figures."""
    monkeypatch.setattr(pool, "run_job", kill_or_run)
    with concurrent.futures.ProcessPoolExecutor(1) as executor:
        with pool.Pool(kit, build=tmp_path / "build", workers=1, executor=executor) as runner:
            (result,) = runner.run([job(tmp_path)])
            assert result["head"]["t50"] > 0
            with pytest.raises(pool.RunError, match="^kill: the worker process died"):
                runner.run([dataclasses.replace(job(tmp_path, part="r1 a b 5k"), name="kill")])
            # Nothing is stored for the dead worker's job, and the pool's own worker lives on.
            assert len(entries(runner)) == 1
            assert all(thread.is_alive() for thread in runner._threads)


def test_hung_ngspice_is_ended_at_its_bound(tmp_path, kit, monkeypatch, fake_ngspice):
    """An ngspice that prints nothing for the stall bound is killed, with its process group; the run fails naming
    its deck and gives no figure."""
    fake_ngspice(f"echo $$ > {tmp_path}/hung.pid; sleep 600")
    monkeypatch.setattr(pool, "STALL", 1)
    monkeypatch.setattr(pool, "POLL", 0.1)
    began = time.time()
    with pool.Pool(kit, build=tmp_path / "build", workers=1) as runner:
        with pytest.raises(pool.RunError, match=r"deck.sp: ngspice printed nothing for 1 s and was ended; the run has no"):
            runner.run([job(tmp_path)])
        assert entries(runner) == []
    assert time.time() - began < 30
    hung = int((tmp_path / "hung.pid").read_text())
    with pytest.raises(ProcessLookupError):
        os.kill(hung, 0)


def test_a_run_that_goes_on_printing_is_not_ended(tmp_path, kit, monkeypatch, fake_ngspice):
    """A run that prints more often than the stall bound runs on past it: the bound is on silence, not on length."""
    fake_ngspice("for n in 1 2 3 4 5 6; do echo waiting $n; sleep 0.5; done")
    monkeypatch.setattr(pool, "STALL", 1)
    monkeypatch.setattr(pool, "POLL", 0.1)
    with pool.Pool(kit, build=tmp_path / "build", workers=1) as runner:
        (result,) = runner.run([job(tmp_path)])
    assert result["head"]["t50"] > 0


def test_a_hung_run_names_its_last_point(tmp_path, kit, monkeypatch, fake_ngspice):
    """A packed run that hangs after its first point names that point."""
    fake_ngspice('echo "cerise_point = slew=1ps,load=1e-13"; sleep 600')
    monkeypatch.setattr(pool, "STALL", 1)
    monkeypatch.setattr(pool, "POLL", 0.1)
    with pool.Pool(kit, build=tmp_path / "build", workers=1) as runner:
        with pytest.raises(pool.RunError, match=r"printed nothing for 1 s after point slew=1ps,load=1e-13 and was ended"):
            runner.run([job(tmp_path)])


def test_a_hung_version_is_ended(tmp_path, kit, monkeypatch):
    """`ngspice --version` that never answers fails at its bound."""
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").write_text("#!/bin/sh\nsleep 600\n")
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(pool, "VERSION_BOUND", 1)
    with pytest.raises(pool.RunError, match=r"`ngspice --version` ran past its bound of 1 s"):
        pool.ngspice_version()


def test_a_missing_setpriv_is_one_error(tmp_path, kit, monkeypatch):
    """Without setpriv on PATH (ngspice alone there) a run fails with one line naming it."""
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").symlink_to(shutil.which("ngspice"))
    with pool.Pool(kit, build=tmp_path / "build", workers=1) as runner:
        runner.key(job(tmp_path))
        monkeypatch.setenv("PATH", str(folder))
        with pytest.raises(pool.RunError, match=r"deck.sp: setpriv \(util-linux\) is not on PATH"):
            runner.run([job(tmp_path)])


def sized(count, name):
    return pool.Job(f"* sized\n.param size={count} name_{name}=1\n.end\n", needs=("t",), points=tuple(str(n) for n in range(count)), name=name)


@pytest.mark.parametrize("sizes, expected", [((1, 3, 2), ["3", "2", "1"]), ((2, 3, 1), ["3", "2", "1"]),
                                             ((3, 1), ["3", "1"]), ((1, 3), ["3", "1"])])
def test_longest_job_runs_first(tmp_path, kit, monkeypatch, sizes, expected):
    """One worker takes the queued job of the most transients first, in either order of submission."""
    ran = []

    busy, gate = threading.Event(), threading.Event()

    def record(job, *args):
        # The first job holds the worker until the others are queued.
        if job.name == "first":
            busy.set()
            assert gate.wait(10)
        ran.append(job.name)
        return {"head": {}, "points": [{"t": 1.0} for _ in job.points]}

    monkeypatch.setattr(pool, "run_job", record)
    with pool.Pool(kit, build=tmp_path / "build", workers=1, cache=False) as runner:
        first = runner.submit([sized(1, "first")])
        assert busy.wait(10)
        rest = runner.submit([sized(count, str(count)) for count in sizes])
        gate.set()
        first(), rest()
    assert ran[0] == "first" and ran[1:] == expected


def test_equal_jobs_run_in_the_order_given(tmp_path, kit, monkeypatch):
    ran = []
    monkeypatch.setattr(pool, "run_job", lambda job, *args: ran.append(job.name) or {"head": {}, "points": [{"t": 1.0}]})
    with pool.Pool(kit, build=tmp_path / "build", workers=1, cache=False) as runner:
        runner.run([sized(1, name) for name in ("a", "b", "c")])
    assert ran == ["a", "b", "c"]


PACKED = """* cerise test deck: two slews and two loads a slew; 10 pF at 1 ps cannot reach its 50 % in 1 ns
vin in 0 pwl(0 0 10p 0 11p 1)
r1 in out 1k
c1 out 0 100f
.meas tran t50 when v(out)=0.5 rise=1
.control
alter @vin[pwl] = [ 0 0 1e-11 0 1.1e-11 1 ]
foreach load 1e-13 {LOAD}
  alter c1 $load
  echo "cerise_point = slew=1ps,load=$load"
  tran 1p 1n
  destroy all
end
alter @vin[pwl] = [ 0 0 1e-11 0 5.1e-11 1 ]
foreach load 1e-13 1e-12
  alter c1 $load
  echo "cerise_point = slew=40ps,load=$load"
  tran 1p 1n
  destroy all
end
quit
.endc
.end
"""


def test_packed_deck_that_misses_one_point_fails_naming_it(tmp_path, runner):
    """One point of four cannot be measured: the run fails naming its slew and load, and nothing is stored."""
    points = ("slew=1ps,load=1e-13", "slew=1ps,load=1e-11", "slew=40ps,load=1e-13", "slew=40ps,load=1e-12")
    bad = pool.Job(pool.fill(PACKED, LOAD="1e-11"), needs=("t50",), points=points)
    with pytest.raises(pool.RunError, match=r"deck.sp: at point slew=1ps,load=1e-11: .*measure +t50"):
        runner.run([bad])
    assert entries(runner) == []
    good = pool.Job(pool.fill(PACKED, LOAD="2e-13"), needs=("t50",), points=points[:1] + ("slew=1ps,load=2e-13",) + points[2:])
    (result,) = runner.run([good])
    assert [point["t50"] > 0 for point in result["points"]] == [True] * 4


def test_a_cache_that_cannot_be_written_fails_the_job_and_the_worker_goes_on(tmp_path, kit, monkeypatch):
    """A store that fails (a full or read-only disk) fails its job by name, with no figure; the next job runs."""
    with pool.Pool(kit, build=tmp_path / "build", workers=1) as runner:
        real = pool._write_atomic

        def full(path, text):
            raise OSError(28, "No space left on device", str(path))

        monkeypatch.setattr(pool, "_write_atomic", full)
        with pytest.raises(pool.RunError, match=r"cannot be stored in .*cache: No space left on device"):
            runner.run([job(tmp_path)])
        monkeypatch.setattr(pool, "_write_atomic", real)
        (result,) = runner.run([job(tmp_path)])
    assert result["head"]["t50"] > 0
