# =============================================================================
# conftest.py  helpers shared by the bench tests
# =============================================================================

from pathlib import Path

import pytest

from clewlock import sim


class FailingFirstContext:
    """A bench context whose first run fails with the given error; later runs give ('log', 1.0)."""

    folder = Path("/tmp")

    def __init__(self, error):
        self.error, self.decks = error, []

    def run(self, name, text):
        self.decks.append((name, text))
        if len(self.decks) == 1:
            raise sim.SimulationError(f"ngspice failed in {name}.sp: {self.error}")
        return "log", 1.0


@pytest.fixture
def failing_first():
    """The class of a context whose first run fails."""
    return FailingFirstContext
