#!/usr/bin/env python3
"""Prints the trim search's choice at one corner from its trim.json; fails where no code holds the
split and Cpk, where the committed table differs from the search, or where the search left no record."""
import json
import sys
from pathlib import Path


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: report.py TRIM_JSON")
    path = Path(argv[1])
    if not path.is_file():
        raise SystemExit(f"trim: no search record at {path}: the trim command did not finish")
    record = json.loads(path.read_text())
    print(f"corner {record['corner']}: code {record['code']} (table {record['table_code']}), "
          f"margin {record['margin_mv']:.1f} mV, bitline split {record['split_mv']:.1f} mV, "
          f"Cpk {record['cpk']:.2f}, {record['fail_ppm']:.3g} ppm a die, "
          f"model against transistors {record['split_error_pct']:.1f} % (model)")
    status = 0
    if not record["met"]:
        print("trim: no code holds 120 mV and Cpk 2.0 over 1.08-1.32 V and -40-105 C; "
              "the code of best Cpk is chosen")
        status = 1
    if not record["table_ok"]:
        print(f"trim: the committed table differs from the search at {record['corner']}: "
              f"table {record['table_code']}, search {record['code']}, bits applied as the "
              f"table's code: {record['table_bits_ok']}")
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
