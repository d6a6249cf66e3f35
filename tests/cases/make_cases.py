"""Writes the small wrdata cases in this folder; run from the project root."""
import sys
from pathlib import Path

cases = Path(__file__).resolve().parent
sys.path[:0] = [str(cases.parent), str(cases.parent.parent)]
from test_post import write_record, modulator_cycles  # noqa: E402

bits = [1, -1, 1, -1, 1, -1, 1, -1, -1, -1, -1, -1, 1, -1, 1, -1, 1, 1, -1, 1]
write_record(cases / "short_valid.txt", modulator_cycles(bits, 0.1, reset_cycles=2))
lines = (cases / "short_valid.txt").read_text().splitlines(keepends=True)
(cases / "empty.txt").write_text("")
(cases / "header_only.txt").write_text(lines[0])
garbled = lines[:12]
garbled[4] = garbled[4].replace("1.80000000e+00", "1.8000000Oe+00", 1)
(cases / "garbled.txt").write_text("".join(garbled))
short = lines[:12]
short[6] = " ".join(short[6].split()[:-1]) + "\n"
(cases / "short_row.txt").write_text("".join(short))
cycles = modulator_cycles(bits, 0.1, reset_cycles=2)
cycles["bit"][2 + 5] = 0.9
write_record(cases / "midrail.txt", cycles)
