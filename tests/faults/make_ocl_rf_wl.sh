#!/bin/sh
# Writes tests/faults/ocl_rf_wl.patch from the current spice/ocl.spice: W and L exchanged on every
# unit of the offset loop's R_f (XRFP01..24, XRFN01..24), each written as a res_high_po of w 96 and
# l 0.35. Run from the project root after ocl.spice changes.
set -eu
work=$(mktemp -d)
mkdir -p "$work/a/spice" "$work/b/spice"
cp spice/ocl.spice "$work/a/spice/ocl.spice"
sed -e 's/^\(XRF[PN][0-9][0-9] [^;]*\)sky130_fd_pr__res_high_po_0p35 l=\([0-9.]*\)\(.*\)/\1sky130_fd_pr__res_high_po w=\2 l=0.35\3/' \
    spice/ocl.spice > "$work/b/spice/ocl.spice"
units=$(diff "$work/a/spice/ocl.spice" "$work/b/spice/ocl.spice" | grep -c '^> XRF[PN][0-9][0-9] ' || true)
if [ "$units" -ne 48 ]; then
    echo "make_ocl_rf_wl: $units R_f units changed, 48 expected" >&2
    exit 1
fi
{
    echo "Deliberate test bug: W and L exchanged on every unit of the offset loop's R_f, so each"
    echo "unit is a few ohms in place of 96.5 kohm and the loop's low-pass corner leaves the"
    echo "kilohertz range. Applied to a copy, never to the product."
    echo "Written by tests/faults/make_ocl_rf_wl.sh from spice/ocl.spice."
    echo
    (cd "$work" && diff -u --label a/spice/ocl.spice --label b/spice/ocl.spice a/spice/ocl.spice b/spice/ocl.spice) || true
} > tests/faults/ocl_rf_wl.patch
rm -rf "$work"
