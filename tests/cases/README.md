# Test cases

| file | what it is | made by |
|---|---|---|
| ngspice_probe.cir | a small deck that writes the wrdata format the readers expect | written here |
| ngspice_probe.txt | its output from ngspice 45 | `ngspice -b ngspice_probe.cir` in this folder |
| short_valid.txt | two reset cycles and 20 valid bits | make_cases.py |
| midrail.txt | the same record with a 0.9 V bit at valid sample 5 | make_cases.py |
| garbled.txt, short_row.txt | a bad field on line 5, a short row on line 7 | make_cases.py |
| header_only.txt, empty.txt | a header with no rows, an empty file | make_cases.py |

The generated files are committed so that the tests read fixed inputs; run `python3 tests/cases/make_cases.py` to write them again.
