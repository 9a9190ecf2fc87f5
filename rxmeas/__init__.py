"""Measurements of the rxafe benches: eye, jitter, loop gain, start-up and netlist probes."""
