"""Production test: the test-mode count at every corner, judged against 8 to 40."""

import csv
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
LOW, HIGH = 8, 40


def counts(values_csv):
    """Test-mode count per corner from a values.csv, each corner exactly once."""
    found = {}
    with open(values_csv, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["row"] != "test_mode_count":
                continue
            if row["where"] in found:
                raise ValueError(f"two counts at {row['where']}")
            found[row["where"]] = float(row["value"])
    return found


def main():
    values = ROOT / "build" / "signoff" / "neuron.sim.testmode" / "spec" / "values.csv"
    values.unlink(missing_ok=True)
    failed = False
    for corner in CORNERS:
        run = subprocess.run(["signoff", "sim", "signoff/neuron.toml", "testmode", "--corner", corner],
                             cwd=ROOT, capture_output=True, text=True)
        if run.returncode != 0 or not values.exists():
            print(f"{corner}: the test-mode run failed (exit {run.returncode})\n{run.stdout[-800:]}")
            return 1
        found = counts(values)
        if corner not in found:
            print(f"{corner}: no count in {values}")
            return 1
        count = found[corner]
        verdict = "PASS" if LOW <= count <= HIGH else "FAIL"
        failed |= verdict == "FAIL"
        print(f"{corner:8s} count = {count:.0f}  {verdict} ({LOW} to {HIGH})")
    print("BIST FAIL" if failed else "BIST PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
