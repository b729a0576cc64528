import re

import pytest


@pytest.fixture
def edited(tmp_path):
    """A copy of a committed input file with one pattern replaced, which must occur."""

    def copy(source, pattern, replacement):
        text, count = re.subn(pattern, replacement, source.read_text(), count=1, flags=re.M)
        assert count == 1
        path = tmp_path / source.name
        path.write_text(text)
        return path

    return copy
