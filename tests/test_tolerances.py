import re
from pathlib import Path

TESTS = Path(__file__).parent


def approx_calls(text):
    """The text of every pytest.approx(...) call, parentheses matched."""
    found, start = [], 0
    while (start := text.find("pytest.approx(", start)) >= 0:
        end, depth = start + len("pytest.approx("), 1
        while depth:
            depth += {"(": 1, ")": -1}.get(text[end], 0)
            end += 1
        found.append(text[start:end])
        start = end
    return found


def test_every_approx_states_its_absolute_tolerance():
    """pytest.approx adds an absolute tolerance of 1e-12 unless told: in SI units that passes any two capacitances
    (1e-15 F) or short delays. Every call says abs= (0, or a bound of its own); without rel it then compares exactly."""
    loose = [f"{path.name}: {call[:70]}" for path in sorted(TESTS.glob("*.py")) if path.name != Path(__file__).name
             for call in approx_calls(path.read_text()) if not re.search(r"\babs\s*=", call)]
    assert loose == []


def test_the_scan_finds_a_loose_call():
    calls = approx_calls("x == pytest.approx(f(1), rel=0.02) and y == pytest.approx(2, rel=1e-6, abs=0)")
    assert calls == ["pytest.approx(f(1), rel=0.02)", "pytest.approx(2, rel=1e-6, abs=0)"]
    assert [call for call in calls if not re.search(r"\babs\s*=", call)] == ["pytest.approx(f(1), rel=0.02)"]
