import json
from pathlib import Path

import pytest


@pytest.fixture
def rewritten(tmp_path):
    """rewritten(case, change): a copy of a committed facts file in tmp_path, with change applied to its table."""
    def copy(case, change):
        table = json.loads(Path(case).read_text())
        change(table)
        path = tmp_path / Path(case).name
        path.write_text(json.dumps(table))
        return path

    return copy
