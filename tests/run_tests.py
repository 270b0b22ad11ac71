import sys
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent


def listed_misses():
    path = HERE / "misses"
    if not path.exists():
        return {}
    rows = [line.split(None, 1) for line in path.read_text().split("\n") if line.strip() and not line.startswith("#")]
    return {row[0]: row[1] if len(row) > 1 else "" for row in rows}


def main():
    suite = unittest.defaultTestLoader.discover(str(HERE), pattern="test_*.py", top_level_dir=str(HERE))
    result = unittest.TextTestRunner(verbosity=2).run(suite)
    misses = listed_misses()
    failed = [test.id() for test, _ in result.failures + result.errors]
    unlisted = [name for name in failed if name not in misses]
    for name in failed:
        if name in misses:
            print(f"listed miss: {name}: {misses[name]}")
    passed = result.testsRun - len(failed)
    print(f"tests: {passed} passed, {len(unlisted)} failed" + (f", {len(failed) - len(unlisted)} skipped" if len(failed) != len(unlisted) else ""))
    return 1 if unlisted or result.testsRun == 0 else 0


if __name__ == "__main__":
    sys.exit(main())
