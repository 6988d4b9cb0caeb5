"""Trim range over untrimmed sigma per corner, from the trim bench's sample folders of one run."""
import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from diasquare.coverage import trim_coverage  # noqa: E402

folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/diasquare/spec/trim")
samples = defaultdict(lambda: ([], []))
for log in sorted(folder.glob("*_sample_*/command.log")):
    corner = log.parent.name.rsplit("_sample_", 1)[0]
    text = log.read_text()
    found = {k: re.search(rf"^{k} = (\S+)$", text, re.M) for k in ("offset_before_pct", "range_pct")}
    if not all(found.values()):
        sys.exit(f"trim_coverage: {log} lacks offset_before_pct or range_pct")
    samples[corner][0].append(float(found["offset_before_pct"][1]))
    samples[corner][1].append(float(found["range_pct"][1]))
if not samples:
    sys.exit(f"trim_coverage: no trim samples under {folder}")

print("| corner | samples | sigma (% FS) | mean (% FS) | range (% FS) | range / sigma | outside (normal estimate) |")
print("|---|---|---|---|---|---|---|")
for corner, (offsets, ranges) in samples.items():
    got = trim_coverage(offsets, ranges)
    print(f"| {corner} | {len(offsets)} | {got['sigma']:.2f} | {got['mean']:+.2f} | {got['range']:.2f} | "
          f"{got['ratio']:.2f} | {100 * got['outside']:.3f} % |")
