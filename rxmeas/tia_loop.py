"""Command bench: the TIA's local loops, broken at Vx in both halves, in the whole chain.

Each Vx net is split into its driver (M8's drain and R8) and the gates it feeds (M2, M7); a probe
pair in anti-phase carries the double injection. The netlist is the one signoff gives, so the same
split works on the schematic and on an extracted TIA.
"""

import os
import subprocess
import sys
from pathlib import Path

from rxmeas import loop, netsplit, post, wavefile

ROOT = Path(__file__).resolve().parents[1]
PROBES = [
    "Vzp VXP_G VXP dc 0 ac 1",
    "Vzn VXN_G VXN dc 0 ac 1 180",
    "Izp 0 VXP_G dc 0 ac 0",
    "Izn 0 VXN_G dc 0 ac 0 180",
]
PATH = "xdut.xcore.xtia"

BENCH = """
* SUPPLIES AND REFERENCE
Vsup vsup 0 {{vdd}}
Rsup vsup vdd 0.5
Vddc vddc 0 {{vdd}}
Ven ensrc 0 {{vdd}}
Ren ensrc en 1k
Iref 0 iref 50u
Rref iref 0 1meg

* PHOTODIODE AT ITS MEAN CURRENT
xpd pdp pdn inp inn 0 pd_model
Ipd pdn pdp dc 10u

xdut vdd 0 inp inn outp outn iref en rxafe
xcdr outp outn vddc 0 cdr_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v({p}.vxp) v({p}.vxn) v({p}.vxp_g) v({p}.vxn_g) v.{p}.vzp#branch v.{p}.vzn#branch
op
ac dec 20 1e5 1e11
let vdrv = v({p}.vxp) - v({p}.vxn)
let vload = v({p}.vxp_g) - v({p}.vxn_g)
wrdata vinj.dat vdrv vload
alter @v.{p}.vzp[acmag] = 0
alter @v.{p}.vzn[acmag] = 0
alter @i.{p}.izp[acmag] = 1
alter @i.{p}.izn[acmag] = 1
ac dec 20 1e5 1e11
let idrv = v.{p}.vzn#branch - v.{p}.vzp#branch
let iinj = 0 * idrv + 2
wrdata iinj.dat idrv iinj
.endc
.end
"""


def build_deck(header, netlist, parents):
    split, _ = netsplit.split_gates(netlist, "tia", "VXP", "VXP_G")
    split, _ = netsplit.split_gates(split, "tia", "VXN", "VXN_G")
    split = netsplit.insert_lines(split, "tia", ["* LOOP PROBES"] + PROBES)
    parts = ["rxafe TIA loop gain at Vx", header, split] + parents + [BENCH.format(p=PATH)]
    return "\n".join(parts)


def main():
    folder = post.run_dir()
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    parents = [(ROOT / name).read_text() for name in
               ("spice/la.spice", "spice/rxafe.spice", "bench/pd_model.spice", "bench/cdr_load.spice")]
    deck = folder / "tia_loop.sp"
    deck.write_text(build_deck(header, netlist, parents))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / "tia_loop.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "rror" in run.stdout + run.stderr:
        print("tia_loop: ngspice failed, see tia_loop.log", file=sys.stderr)
        return 1
    try:
        figures = post.loop_figures(folder)
    except (wavefile.WaveError, loop.LoopError) as error:
        print(f"tia_loop: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
