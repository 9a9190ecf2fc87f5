#!/bin/sh
# Writes tests/faults/los_hysteresis_phase.patch from the current spice/los.spice: the replica's tap
# switches take the other phase of LOS, so the comparator's feedback turns negative. Run from the
# project root after los.spice changes.
set -eu
work=$(mktemp -d)
mkdir -p "$work/a/spice" "$work/b/spice"
cp spice/los.spice "$work/a/spice/los.spice"
sed -e 's/^XMSP2 QP LOS IB \(.*\); .*/XMSP2 QP LOSB IB \1; outer tap while LOS is low/' \
    -e 's/^XMSP1 QP LOSB T1 \(.*\); .*/XMSP1 QP LOS T1 \1; inner tap while LOS is high/' \
    -e 's/^XMSN2 QN LOS NB \(.*\); .*/XMSN2 QN LOSB NB \1; as XMSP2, the lower side/' \
    -e 's/^XMSN1 QN LOSB B1 \(.*\); .*/XMSN1 QN LOS B1 \1; as XMSP1, the lower side/' \
    -e 's/^\* HYSTERESIS: the replica.s taps follow LOS$/* HYSTERESIS: the replica'"'"'s taps follow LOSB/' \
    spice/los.spice > "$work/b/spice/los.spice"
changed=$(diff "$work/a/spice/los.spice" "$work/b/spice/los.spice" | grep -c '^>' || true)
if [ "$changed" -ne 5 ]; then
    echo "make_los_hysteresis_phase: expected the section label and four tap switches, changed $changed lines" >&2
    rm -rf "$work"
    exit 1
fi
{
    echo "Deliberate test bug: the LOS detector's tap switches take the other phase of LOS, so the replica"
    echo "sits at the assert level while LOS is high and at the deassert level while LOS is low, and the"
    echo "comparator's feedback is negative. Applied to a copy, never to the product."
    echo "Written by tests/faults/make_los_hysteresis_phase.sh from spice/los.spice."
    echo
    (cd "$work" && diff -u --label a/spice/los.spice --label b/spice/los.spice a/spice/los.spice b/spice/los.spice) || true
} > tests/faults/los_hysteresis_phase.patch
rm -rf "$work"
