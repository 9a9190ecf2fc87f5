#!/bin/sh
# Writes tests/faults/ratesel_phase.patch from the current spice/ratesel.spice: the switch and the
# two plate-hold devices take their gates from RATE in place of RATEB, so the capacitor is in at
# 1.25 Gb/s and out at 1 Gb/s. Run from the project root after ratesel.spice changes.
set -eu
work=$(mktemp -d)
mkdir -p "$work/a/spice" "$work/b/spice"
cp spice/ratesel.spice "$work/a/spice/ratesel.spice"
sed -e 's/^XMS CP RATEB CN VSS \([^;]*\); .*/XMS CP RATE CN VSS \1; joins the inner plates while RATE is high/' \
    -e 's/^XMHP CP RATEB VSS VSS \([^;]*\); .*/XMHP CP RATE VSS VSS \1; ties the plate to VSS while RATE is high/' \
    -e 's/^XMHN CN RATEB VSS VSS \([^;]*\); .*/XMHN CN RATE VSS VSS \1; as XMHP/' \
    spice/ratesel.spice > "$work/b/spice/ratesel.spice"
gates=$(diff "$work/a/spice/ratesel.spice" "$work/b/spice/ratesel.spice" | grep -c '^> XM[SH][PN]* C[PN] RATE ' || true)
if [ "$gates" -ne 3 ]; then
    echo "make_ratesel_phase: $gates gates moved to RATE, 3 expected (XMS, XMHP, XMHN)" >&2
    exit 1
fi
{
    echo "Deliberate test bug: the rate selector's switch and its plate-hold devices are driven by"
    echo "RATE in place of its inverse RATEB, so the noise-bandwidth capacitor is in at RATE high and"
    echo "out at RATE low. Applied to a copy, never to the product."
    echo "Written by tests/faults/make_ratesel_phase.sh from spice/ratesel.spice."
    echo
    (cd "$work" && diff -u --label a/spice/ratesel.spice --label b/spice/ratesel.spice a/spice/ratesel.spice b/spice/ratesel.spice) || true
} > tests/faults/ratesel_phase.patch
rm -rf "$work"
