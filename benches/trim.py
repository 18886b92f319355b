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
    bench.report({
        "code": found.code,
        "f0_khz": found.f0_by_code[found.code] / 1e3,
        "f0_untrimmed_khz": found.f0_by_code[bench.UNTRIMMED] / 1e3,
        "f0_code0_khz": found.f0_by_code[0] / 1e3,
        "f0_code15_khz": found.f0_by_code[15] / 1e3,
    })


if __name__ == "__main__":
    bench.guard(main)
