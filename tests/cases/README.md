# Test cases

These inputs belong to the project's pytest tests. The tester files are written by `make_trim_cases.py`, the others are kept as fixed text.

| File                      | Source                   | Used for                                   |
|---------------------------|--------------------------|--------------------------------------------|
| `trim_meas_good.csv`      | `make_trim_cases.py`     | tester file of a known part, codes 11 and 20 |
| `trim_meas_truncated.csv` | `make_trim_cases.py`     | a file cut in the middle of a line         |
| `trim_meas_garbled.csv`   | `make_trim_cases.py`     | a line with the wrong separators           |
| `trim_tran_*.txt`         | fixed text               | transient tables in the form ngspice writes |
| `trim_log_*.txt`          | fixed text               | ngspice logs checked by the trim bench      |

The part of `trim_meas_good.csv` has an error of +2.3 mV on the n pair and
-1.7 mV on the p pair at code 16, and an n DAC whose top bit weighs 17 LSB.
