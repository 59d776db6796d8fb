# ----------------------------------------------------------------------------
# logic.py  Self-checking logic bench and reset test
# ----------------------------------------------------------------------------

import argparse
import os
import sys
import time
from pathlib import Path

from kisora import logic


def main():
    parser = argparse.ArgumentParser(description="pll_ctrl with the loop models in Icarus")
    parser.add_argument("--tables", default=str(logic.ROOT / "tests" / "cases"),
                        help="folder holding vco_table_<corner>.txt")
    arguments = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    tables = {corner: Path(arguments.tables) / f"vco_table_{corner}.txt" for corner in logic.CORNERS}

    started = time.process_time()
    results = logic.run_bench(folder, tables)

    for result in results:
        for passed, what, detail in result["checks"]:
            print(f"{'PASS' if passed else 'FAIL'} {result['label']} {what}: {detail}")
    for result in results:
        for lock_us in result["lock_us"]:
            print(f"lock time of {result['label']}: {lock_us:.3f} us")
    failed = [result["label"] for result in results if result["failures"]]
    if failed:
        print(f"failed cases: {' '.join(failed)}")

    children = os.times()
    print(f"cases = {len(results)}")
    print(f"checks = {sum(len(result['checks']) for result in results)}")
    print(f"failures = {sum(result['failures'] for result in results)}")
    print(f"unknown_outputs = {sum(result['unknown'] for result in results)}")
    print(f"cpu_s = {time.process_time() - started + children.children_user + children.children_system:.1f}")


if __name__ == "__main__":
    try:
        main()
    except logic.LogicError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
