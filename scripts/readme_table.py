#!/usr/bin/env python3
"""Results table of the README"""

import sys
from pathlib import Path

from markers import replace_block

ROOT = Path(__file__).resolve().parent.parent


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    source = Path(argv[0]) if argv else ROOT / "build/signoff/meetmargin/spec/table.md"
    readme = ROOT / "README.md"

    # read the table that the last signoff run left
    print(f"readme_table: reading {source}")
    if not source.is_file():
        print(f"readme_table: {source} is missing; run `signoff run signoff/meetmargin.toml` first",
              file=sys.stderr)
        return 1
    table = source.read_text().strip()
    if not table.startswith("| Row |"):
        print(f"readme_table: {source} does not hold a results table", file=sys.stderr)
        return 1

    generator = f"scripts/readme_table.py from {source.relative_to(ROOT)}"
    if not replace_block(readme, "results", generator, table):
        print("readme_table: README.md lacks the results markers", file=sys.stderr)
        return 1
    print(f"readme_table: wrote {len(table.splitlines()) - 2} rows into README.md")
    return 0


if __name__ == "__main__":
    sys.exit(main())
