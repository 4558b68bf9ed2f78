import os
import shutil

import pytest

from cerise import kit as kitmod
from cerise.spice import pool


@pytest.fixture(scope="session")
def kit():
    return kitmod.kit()


@pytest.fixture
def runner(kit, tmp_path):
    """A job pool of two workers whose build folder is the test's own."""
    with pool.Pool(kit, build=tmp_path / "build", workers=2) as made:
        yield made


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """fake_ngspice(body): an ngspice on PATH that answers --version as the real one and runs body (sh) in the
    deck's folder before it runs the deck as the real one does."""
    def make(body):
        real = shutil.which("ngspice")
        folder = tmp_path / "fake-bin"
        folder.mkdir(exist_ok=True)
        script = folder / "ngspice"
        script.write_text(f'#!/bin/sh\nif [ "$1" = "--version" ]; then exec {real} "$@"; fi\n{body}\nexec {real} "$@"\n')
        script.chmod(0o755)
        monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return make


# An ngspice that kills itself on a deck whose first line starts `* kill`, as an out-of-memory kill would.
KILLED = 'head -n 1 deck.sp | grep -q "^\\* kill" && kill -9 $$'


def without_group(text, start):
    """Liberty text with the group that opens at index start (its name, as `timing ()`) cut out, braces matched."""
    depth, at = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[at], 0)
        if depth == 0:
            return text[:start] + text[at + 1:]
        at += 1
