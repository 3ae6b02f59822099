"""Print the drawn area and wiring of each block from its last signoff run's report."""

import json
import sys
from pathlib import Path


def main(blocks):
    failed = False
    for block in blocks:
        report = Path("build/signoff") / block / "report.json"
        try:
            data = json.loads(report.read_text())
            area = data["figures"][f"{block}.area_um2"]
            wiring = data["figures"][f"{block}.wiring_fF"]
        except (OSError, ValueError, KeyError) as error:
            print(f"areas: {report}: no area for {block} ({error})", file=sys.stderr)
            failed = True
            continue
        print(f"{block}: {area:.1f} um2, {wiring:.1f} fF of wiring, source extraction ({report}, {data['verdict']})")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
