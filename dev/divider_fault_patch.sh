#!/bin/sh
# Rebuild tests/faults/divider_loads_n.patch from spice/divider.spice.
set -e
cd "$(dirname "$0")/.."
work=build/dev/divider/patch
rm -rf "$work" && mkdir -p "$work"
cp spice/divider.spice "$work/good.spice"
sed -e 's/^Xd0 tc nb0 /Xd0 tc n0 /' \
    -e 's/^Xd\([1-4]\) tc m\([1-4]\) /Xd\1 tc n\2 /' \
    -e 's/^Xlz2 n0 mb1 /Xlz2 nb0 nb1 /' \
    -e 's/^Xlz3 n0 mb1 mb2 /Xlz3 nb0 nb1 nb2 /' \
    -e 's/^Xlz4 n0 mb1 mb2 mb3 /Xlz4 nb0 nb1 nb2 nb3 /' \
    "$work/good.spice" > "$work/bad.spice"
{
  echo "Deliberate test bug: the load mux and the borrow look-ahead take n4..n0 in"
  echo "place of m4..m0, so the counter loads N instead of N - 1 and divides by N + 1."
  echo
  diff -u --label a/spice/divider.spice --label b/spice/divider.spice \
    "$work/good.spice" "$work/bad.spice" || true
} > tests/faults/divider_loads_n.patch
test "$(grep -c '^+X' tests/faults/divider_loads_n.patch)" -eq 8
