#!/bin/sh
# Writes tests/faults/ocl_polarity.patch from the current spice/ocl.spice: the correction
# transconductor's drains swap TIA outputs. Run from the project root after ocl.spice changes.
set -eu
work=$(mktemp -d)
mkdir -p "$work/a/spice" "$work/b/spice"
cp spice/ocl.spice "$work/a/spice/ocl.spice"
sed -e 's/^XM5 INJP \(.*\); .*/XM5 INJN \1; sinks from INJN when SENP is high/' \
    -e 's/^XM6 INJN \(.*\); .*/XM6 INJP \1; sinks from INJP when SENN is high/' \
    spice/ocl.spice > "$work/b/spice/ocl.spice"
if cmp -s "$work/a/spice/ocl.spice" "$work/b/spice/ocl.spice"; then
    echo "make_ocl_polarity: no XM5/XM6 correction lines found" >&2
    exit 1
fi
{
    echo "Deliberate test bug: the offset loop's correction transconductor sinks from the wrong TIA"
    echo "outputs, so the loop feeds back with the wrong sign. Applied to a copy, never to the product."
    echo "Written by tests/faults/make_ocl_polarity.sh from spice/ocl.spice."
    echo
    (cd "$work" && diff -u --label a/spice/ocl.spice --label b/spice/ocl.spice a/spice/ocl.spice b/spice/ocl.spice) || true
} > tests/faults/ocl_polarity.patch
rm -rf "$work"
