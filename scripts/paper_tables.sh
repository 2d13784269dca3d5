#!/usr/bin/env bash
# Copy Table 1 (表 1, sensitivity coefficients) and Table 2 (表 2, angles) of the reference paper
# verbatim from ../shared/refs/000_*.txt into tests/fixtures/paper000_tables.txt.  The tables are
# copied by this command, never retyped; the test parses the copy.
set -euo pipefail
cd "$(dirname "$0")/.."
src=$(ls ${REFS:-../shared/refs}/000_*.txt | head -1)
dst=tests/fixtures/paper000_tables.txt
{
  echo "# copied by scripts/paper_tables.sh from $(basename "$src") (sha256 $(sha256sum "$src" | cut -c1-16))"
  echo "# [table1]"
  # from the line after the '表 1:' caption up to the blank line after the last row
  awk '/^表 1:/{f=1; next} f && /^$/ && n>0 {exit} f && NF {print; n++}' "$src"
  echo "# [table2]"
  awk '/^表 2:/{f=1; next} f && /^$/ && n>0 {exit} f && NF {print; n++}' "$src"
} > "$dst.tmp"
mv "$dst.tmp" "$dst"
echo "wrote $dst"
