#!/bin/sh
# Writes tests/faults/tia_crossed_drains.patch from the current layout/tia.tcl: the second unit of
# each main common-gate device (M4, M9) has its drain dropped to the other half's output track.
# Run from the project root after layout/tia.tcl changes.
set -eu
work=$(mktemp -d)
mkdir -p "$work/a/layout" "$work/b/layout"
cp layout/tia.tcl "$work/a/layout/tia.tcl"
sed -e 's/^\(    {mos M4  n {2 0.15 4}     {OUTP VYP INP}  {\)OUTP\( VYP INP}}\)$/\1OUTN\2/' \
    layout/tia.tcl > "$work/b/layout/tia.tcl"
if cmp -s "$work/a/layout/tia.tcl" "$work/b/layout/tia.tcl"; then
    echo "make_tia_crossed_drains: no M4 quad line found" >&2
    exit 1
fi
{
    echo "Deliberate test bug: the second units of M4 and M9 drop their drains to the other half's"
    echo "output track, so each output carries half of each main common-gate device. Applied to a copy,"
    echo "never to the product. Written by tests/faults/make_tia_crossed_drains.sh from layout/tia.tcl."
    echo
    (cd "$work" && diff -u --label a/layout/tia.tcl --label b/layout/tia.tcl a/layout/tia.tcl b/layout/tia.tcl) || true
} > tests/faults/tia_crossed_drains.patch
rm -rf "$work"
