import json
import shutil
from pathlib import Path

import pytest

BLOCK_CASES = Path(__file__).resolve().parent / "cases" / "block_facts"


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


@pytest.fixture
def seed_block_runs(monkeypatch):
    """seed_block_runs(): from then on the sizing's two centring passes read the committed block facts of
    tests/cases/block_facts (pass1, then pass2), copied to the cache files that their netlists key."""
    from predriver.facts import block as block_facts, cache as fact_cache

    measured = block_facts.facts

    def install():
        passes = iter(["pass1", "pass2"])

        def seeded(config, cache, cells_text, top, jobs=4):
            chosen = next(passes)
            for corner in config.corners:
                target = fact_cache.path(Path(cache) / block_facts.FOLDER, corner,
                                         block_facts.decks(corner, config, cells_text, top))
                target.parent.mkdir(parents=True, exist_ok=True)
                shutil.copy(BLOCK_CASES / chosen / f"{corner.name}.json", target)
            return measured(config, cache, cells_text, top, jobs)

        monkeypatch.setattr(block_facts, "facts", seeded)

    return install
