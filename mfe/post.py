# ============================================================================
# post.py  figures of a bench run, printed for sign-off
# ============================================================================
"""Usage: python3 -m mfe.post BENCH [RUN_DIR]

Runs the post-processing of one bench on the records in RUN_DIR (default
$SIGNOFF_DIR) and prints each figure as ``name = value``. Any failure exits
non-zero, so the run is void rather than passed.
"""
import importlib
import os
import sys

from mfe.records import RecordError


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    bench = argv[1]
    run_dir = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("post: no run folder given and SIGNOFF_DIR is unset", file=sys.stderr)
        return 2

    module = importlib.import_module(f"mfe.bench_{bench}")
    try:
        figures = module.post(run_dir)
    except RecordError as error:
        print(f"post: {bench}: {error}", file=sys.stderr)
        return 1
    if not figures:
        print(f"post: bench {bench} gave no figures", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
