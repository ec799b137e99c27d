# =============================================================================
#  post.py : print a bench's figures from its run folder
# =============================================================================

import math
import os
import sys

import measure


def fail(message):
    print(f"post.py: {message}", file=sys.stderr)
    return 1


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in measure.BENCHES:
        return fail(f"usage: post.py {'|'.join(measure.BENCHES)}")
    bench = arguments[0]

    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        return fail(f"{bench}: SIGNOFF_DIR is not set")
    if not os.path.isdir(folder):
        return fail(f"{bench}: SIGNOFF_DIR {folder} is not a folder")

    try:
        figures = measure.BENCHES[bench](folder)
    except measure.MeasureError as error:
        return fail(f"{bench}: {error}")

    # print nothing unless every figure is a number
    broken = [name for name, value in figures.items() if not math.isfinite(value)]
    if broken:
        return fail(f"{bench}: no finite value for {' '.join(broken)}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
