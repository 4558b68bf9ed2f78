import math
from pathlib import Path

import pytest

from cerise import characterise, logic
from cerise.spice import measure, pool

DECKS = Path(__file__).parent / "decks"


def rc_job(r_ohm, c_farad):
    tau = r_ohm * c_farad
    deck = pool.fill((DECKS / "rc_step.sp").read_text(), R=f"{r_ohm:g}", C=f"{c_farad:g}", T0=f"{tau / 100:g}",
                     TRISE=f"{tau / 1000:g}", TSTEP=f"{tau / 2000:g}", TSTOP=f"{4 * tau:g}", TMAX=f"{tau / 2000:g}")
    return pool.Job(deck, needs=("tin", "t50", "t20", "t80"))


def test_rc_step_delay_and_slew(runner):
    """50 % delay is R C ln 2 and 20-80 % slew is R C ln 4, each within 0.5 %."""
    r_ohm, c_farad = 1000.0, 100e-15
    (result,) = runner.run([rc_job(r_ohm, c_farad)])
    head, tau = result["head"], r_ohm * c_farad
    delay = measure.cross_delay(head["tin"], head["t50"])
    rise = measure.slew(head["t20"], head["t80"])
    assert delay == pytest.approx(tau * math.log(2), rel=5e-3, abs=0)
    assert rise == pytest.approx(tau * math.log(4), rel=5e-3, abs=0)


def test_ramp_time_by_hand():
    """A 100 ps slew at 20/80 % is a 166.67 ps ramp: 20 % at 33.33 ps, 80 % at 133.33 ps."""
    full = measure.ramp_time(100e-12)
    assert full == pytest.approx(166.6667e-12, rel=1e-6, abs=0)
    assert 0.8 * full - 0.2 * full == pytest.approx(100e-12, rel=1e-9, abs=0)
    with pytest.raises(ValueError):
        measure.ramp_time(1e-12, lower=0.8, upper=0.2)


def test_input_ramp_in_ngspice_equals_table_slew(kit, runner):
    """The delay deck's input, as ngspice sees it, has the table's 20-80 % time (hand value 100 ps)."""
    from cerise import kit as kitmod
    cells = logic.load_cells(ports=kitmod.netlist_ports(kit.cell_spice))
    cell = cells["sg13g2_buf_8"]
    arc = cell.arcs()[0]
    corner = kitmod.corners()["tt_27"]
    (result,) = runner.run([characterise.delay_job(kit, corner, cell, arc, "fall", 100e-12, (10e-15,))])
    point = result["points"][0]
    assert characterise.check_input(point, 100e-12) == pytest.approx(100e-12, rel=1e-3, abs=0)
    with pytest.raises(characterise.InputError):
        characterise.check_input(point, 100.2e-12)


def one_pin(kit, tmp_path, name, elements):
    """(a kit whose cell netlist is one subcircuit Y A VDD VSS of elements, and its logic.Cell)."""
    netlist = tmp_path / f"{name}.spice"
    netlist.write_text(f".subckt {name} Y A VDD VSS\n{elements}\nr1 Y VSS 1k\n.ends\n")
    cell = logic.Cell(name, ("Y", "A", "VDD", "VSS"), "Y", "A", "", 0.3, {"A": {"class": "data", "sink": {}}})

    class Plain:
        cell_spice, spiceinit, root = netlist, kit.spiceinit, kit.root

        def model_lines(self, corner):
            return ""

    return Plain(), cell


def reads_ten_femtofarads(kit, runner, tmp_path, name, elements):
    """The pin_cap deck reads 10 fF within 1 % on a one-pin cell of elements: over the swing on both edges, and
    to the pin's own 50 % over vdd / 2 at a fast and a slow slew."""
    from cerise import kit as kitmod
    plain, cell = one_pin(kit, tmp_path, name, elements)
    corner = kitmod.corners()["tt_27"]
    caps = characterise.pin_caps(runner.run, plain, corner, cell, 1e-15)
    assert caps["A"]["rise_capacitance"] == pytest.approx(10e-15, rel=0.01, abs=0)
    assert caps["A"]["fall_capacitance"] == pytest.approx(10e-15, rel=0.01, abs=0)
    timing = characterise.timing_caps(runner.run, plain, corner, cell, 1e-15, (10e-12, 2000e-12))
    for edge in ("rise", "fall"):
        assert timing["A"][edge] == pytest.approx([10e-15, 10e-15], rel=0.01, abs=0)


def test_charge_over_swing_of_plain_capacitor(kit, runner, tmp_path):
    """A plain 10 fF capacitor reads 10 fF."""
    reads_ten_femtofarads(kit, runner, tmp_path, "cap10f", "c1 A VSS 10f")


def test_a_leaky_capacitor_reads_its_capacitance(kit, runner, tmp_path):
    """10 fF with 100 Mohm beside it: 12 nA at vdd, 36 fC in the 3 ns after an edge, three times the capacitor's
    own charge. Without its static current it reads 10 fF."""
    reads_ten_femtofarads(kit, runner, tmp_path, "leaky", "c1 A VSS 10f\nr2 A VSS 100meg")


def test_dynamic_charge_by_hand():
    # 5 fC over 0 to 4 ns, 1 uA before the middle at 1 ns, 2 uA after: 5 - 1 - 6 = -2 fC
    assert measure.dynamic_charge(5e-15, 1e-6, 2e-6, 0.0, 1e-9, 4e-9) == pytest.approx(-2e-15, rel=1e-9, abs=0)
    # To the middle only: the current before it
    assert measure.dynamic_charge(5e-15, 1e-6, 2e-6, 0.0, 1e-9) == pytest.approx(4e-15, rel=1e-9, abs=0)
    with pytest.raises(ValueError, match="in order"):
        measure.dynamic_charge(5e-15, 1e-6, 2e-6, 2e-9, 1e-9, 4e-9)
    with pytest.raises(ValueError, match="in order"):
        measure.dynamic_charge(5e-15, 1e-6, 2e-6, 0.0, 5e-9, 4e-9)


def test_charge_over_swing_needs_a_swing():
    assert measure.charge_over_swing(-2.4e-15, 1.2) == pytest.approx(2e-15, rel=1e-6, abs=0)
    with pytest.raises(ValueError):
        measure.charge_over_swing(1e-15, 0)


def test_parse_points_and_failures():
    text = "tin = 1e-10\ncerise_point = 1e-15\nt50 = 2e-10\ncerise_point = 2e-15\nt50 = 3e-10\n"
    head, points = measure.parse(text)
    assert head == {"tin": 1e-10}
    assert [label for label, _ in points] == ["1e-15", "2e-15"]
    assert points[1][1]["t50"] == 3e-10
    with pytest.raises(measure.MeasureError):
        measure.parse("d_r = failed\n")
    with pytest.raises(measure.MeasureError):
        measure.parse("t50 = 1\nt50 = 2\n")
    assert measure.errors("ok\nError: measure  tout  when(WHEN) : out of interval\n")


def test_printed_windows():
    text = ("qrise               =   -1.16229e-14 from=  5.00000e-12 to=  1.59333e-09\n"
            "t50 = 1e-10\nqpast               =   0.00000e+00 from=  nan to=  5.00000e-09\n")
    (name, start, end), (past, nan, stop) = measure.windows(text)
    assert (name, start, end) == ("qrise", 5e-12, 1.59333e-09)
    assert past == "qpast" and math.isnan(nan) and stop == 5e-9
    with pytest.raises(measure.MeasureError, match="window of q"):
        measure.windows("q = 1 from= soon to= 5e-9\n")


def test_real_decks_pass_the_window_check(kit, runner):
    """pin_cap's qfall ends just inside the stop time; both real decks run and pass the pool's checks."""
    from cerise import kit as kitmod
    cell = logic.load_cells(ports=kitmod.netlist_ports(kit.cell_spice))["sg13g2_buf_8"]
    corner = kitmod.corners()["tt_27"]
    caps = characterise.pin_cap_job(kit, corner, cell, "A", 5e-15)
    delay = characterise.delay_job(kit, corner, cell, cell.arcs()[0], "rise", 50e-12, (5e-15, 2e-14))
    windows = pool._windows(caps.deck, "pin_cap")
    stop = float(caps.deck.split("\ntran ")[1].split()[1])
    assert dict(windows["qfall"][0])["to"] < stop
    assert pool._windows(delay.deck, "delay_slew") == {name: [[]] for name in delay.needs}
    first, second = runner.run([caps, delay])
    assert first["head"]["qrise"] < 0 < first["head"]["qfall"]
    assert [sorted(point) for point in second["points"]] == [sorted(delay.needs)] * 2


def test_ramp_share_and_time_are_those_of_a_20_80_ramp():
    assert measure.ramp_share() == 0.6
    assert measure.ramp_share(0.1, 0.9) == 0.8
    for slew in characterise.SLEWS:
        assert measure.ramp_time(slew) == slew / 0.6
    with pytest.raises(ValueError):
        measure.ramp_share(0.8, 0.2)
