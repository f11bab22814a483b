# ------------------------------------------------------------------------------------------
# conftest.py - shared test fixtures
# ------------------------------------------------------------------------------------------

import shutil

import pytest


@pytest.fixture
def require():
    """A test calls require(tool) first; a tool that is not on PATH fails it by name."""
    def check(tool: str) -> None:
        assert shutil.which(tool), f"{tool} is not on PATH"
    return check
