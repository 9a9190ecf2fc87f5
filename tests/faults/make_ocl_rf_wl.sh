#!/bin/sh
# Writes tests/faults/ocl_rf_wl.patch from the current spice/ocl.spice: W and L exchanged on every
# unit of the offset loop's R_f (XRFP1..6, XRFN1..6). Run from the project root after ocl.spice changes.
set -eu
work=$(mktemp -d)
mkdir -p "$work/a/spice" "$work/b/spice"
cp spice/ocl.spice "$work/a/spice/ocl.spice"
sed -e 's/^\(XRF[PN][1-6] [^;]*\)w=\([0-9.]*\) l=\([0-9.]*\)\(.*\)/\1w=\3 l=\2\4/' \
    spice/ocl.spice > "$work/b/spice/ocl.spice"
units=$(diff "$work/a/spice/ocl.spice" "$work/b/spice/ocl.spice" | grep -c '^> XRF[PN][1-6] ' || true)
if [ "$units" -ne 12 ]; then
    echo "make_ocl_rf_wl: $units R_f units changed, 12 expected" >&2
    exit 1
fi
{
    echo "Deliberate test bug: W and L exchanged on every unit of the offset loop's R_f, so each"
    echo "unit is about 0.7 ohm in place of 0.77 Mohm and the loop's low-pass corner leaves the"
    echo "kilohertz range. Applied to a copy, never to the product."
    echo "Written by tests/faults/make_ocl_rf_wl.sh from spice/ocl.spice."
    echo
    (cd "$work" && diff -u --label a/spice/ocl.spice --label b/spice/ocl.spice a/spice/ocl.spice b/spice/ocl.spice) || true
} > tests/faults/ocl_rf_wl.patch
rm -rf "$work"
