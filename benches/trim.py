#!/usr/bin/env python3
# =============================================================================
# trim.py  16-code trim search at 27 C
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lowbq import bench  # noqa: E402


def main():
    setup = bench.Setup()
    found = bench.search(setup)
    for name, value in found.figures():
        print(f"{name} = {value}")


if __name__ == "__main__":
    bench.guard(main)
