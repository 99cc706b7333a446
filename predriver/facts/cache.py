"""One JSON file of facts per corner, measured once and read back."""

import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path


def table(path, error, what):
    """A cached JSON table of facts; a missing, garbled or non-table file raises error."""
    path = Path(path)
    try:
        facts = json.loads(path.read_text())
    except FileNotFoundError:
        raise error(f"{what} {path} are missing") from None
    except json.JSONDecodeError as garbled:
        raise error(f"{what} {path} are garbled: {garbled}") from None
    if not isinstance(facts, dict):
        raise error(f"{what} {path} are not a table")
    return facts


def cached(corners, cache, measure, read, jobs=2):
    """{corner name: facts}, each corner measured once with measure(corner, folder) into cache/CORNER.json."""
    cache = Path(cache)
    wanted = [corner for corner in corners if not (cache / f"{corner.name}.json").is_file()]

    def one(corner):
        found = measure(corner, cache / "runs" / corner.name)
        path = cache / f"{corner.name}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(found, indent=1) + "\n")

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(one, wanted))
    return {corner.name: read(cache / f"{corner.name}.json") for corner in corners}
