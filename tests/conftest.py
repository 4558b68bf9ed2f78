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
