"""Command benches for loops that have no break point at a block boundary.

Each takes the netlist that signoff gives, opens its loop inside a block (or changes the block's
mode), adds a double-injection probe and runs the whole chain in ngspice. The same edit works on a
schematic and on an extracted netlist, which keeps the block's net names.

  tia       the TIA's local loops, Vx split in both halves into its driver (M8, R8) and the
            gates it feeds (M2, M7), with a probe pair in anti-phase
  ocl_fast  the offset loop in its fast-acquisition mode after EN, with the R_f bypass held on,
            opened at the sense inputs like bench/ocl_loop.sp
  ocl_cm    the offset loop integrator's common-mode loop, opened at its sense node CMS
"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

from rxmeas import loop, netsplit, post, wavefile

ROOT = Path(__file__).resolve().parents[1]
PARENTS = ("spice/la.spice", "spice/rxafe.spice", "bench/pd_model.spice", "bench/cdr_load.spice",
           "bench/logic_load.spice")

SUPPLIES = """
* SUPPLIES AND REFERENCE
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Vddc vddc 0 {vdd}
Ven ensrc 0 {vdd}
Ren ensrc en 1k
Vrate ratesrc 0 0
Rrate ratesrc rate 1k
Iref 0 iref 50u
Rref iref 0 1meg

* PHOTODIODE AT ITS MEAN CURRENT
xpd pdp pdn inp inn 0 pd_model
Ipd pdn pdp dc 10u
xcdr outp outn vddc 0 cdr_load
xlogic los vddc 0 logic_load
"""

DIFFERENTIAL = """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 20 {start} {stop}
let vdrv = v({dp}) - v({dn})
let vload = v({lp}) - v({ln})
wrdata vinj.dat vdrv vload
alter @{vzp}[acmag] = 0
alter @{vzn}[acmag] = 0
alter @{izp}[acmag] = 1
alter @{izn}[acmag] = 1
ac dec 20 {start} {stop}
let idrv = {vzn}#branch - {vzp}#branch
let iinj = 0 * idrv + 2
wrdata iinj.dat idrv iinj
.endc
.end
"""

SINGLE = """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 20 {start} {stop}
let vdrv = v({d})
let vload = v({l})
wrdata vinj.dat vdrv vload
alter @{vz}[acmag] = 0
alter @{iz}[acmag] = 1
ac dec 20 {start} {stop}
let idrv = 0 - {vz}#branch
let iinj = 0 * idrv + 1
wrdata iinj.dat idrv iinj
.endc
.end
"""


def tia(netlist):
    split, _ = netsplit.split_gates(netlist, "tia", "VXP", "VXP_G")
    split, _ = netsplit.split_gates(split, "tia", "VXN", "VXN_G")
    split = netsplit.insert_lines(split, "tia", [
        "* LOOP PROBES",
        "Vzp VXP_G VXP dc 0 ac 1",
        "Vzn VXN_G VXN dc 0 ac 1 180",
        "Izp 0 VXP_G dc 0 ac 0",
        "Izn 0 VXN_G dc 0 ac 0 180",
    ])
    path = "xdut.xcore.xtia"
    top = "xdut vdd 0 inp inn outp outn iref en rate los rxafe\n" + DIFFERENTIAL.format(
        start="1e5", stop="1e11", dp=f"{path}.vxp", dn=f"{path}.vxn", lp=f"{path}.vxp_g",
        ln=f"{path}.vxn_g", vzp=f"v.{path}.vzp", vzn=f"v.{path}.vzn", izp=f"i.{path}.izp",
        izn=f"i.{path}.izn")
    return split, top


def ocl_fast(netlist):
    edited = netsplit.set_gate(netlist, "ocl", "XMFP", "VSS")
    edited = netsplit.set_gate(edited, "ocl", "XMFN", "VSS")
    top = "\n".join([
        "xdut vdd 0 inp inn outp outn senp senn iref en rate los rxafe_core",
        "* PROBES",
        "Vzp senp outp dc 0 ac 1",
        "Vzn senn outn dc 0 ac 1 180",
        "Izp 0 senp dc 0 ac 0",
        "Izn 0 senn dc 0 ac 0 180",
    ]) + DIFFERENTIAL.format(start="1", stop="1e10", dp="outp", dn="outn", lp="senp",
                             ln="senn", vzp="vzp", vzn="vzn", izp="izp", izn="izn")
    return edited, top


def ocl_cm(netlist):
    split, _ = netsplit.split_gates(netlist, "ocl", "CMS", "CMS_G")
    split = netsplit.insert_lines(split, "ocl", [
        "* LOOP PROBE",
        "Vzc CMS_G CMS dc 0 ac 1",
        "Izc 0 CMS_G dc 0 ac 0",
    ])
    path = "xdut.xcore.xocl"
    top = "xdut vdd 0 inp inn outp outn iref en rate los rxafe\n" + SINGLE.format(
        start="1", stop="1e10", d=f"{path}.cms", l=f"{path}.cms_g", vz=f"v.{path}.vzc",
        iz=f"i.{path}.izc")
    return split, top


BENCHES = {"tia": tia, "ocl_fast": ocl_fast, "ocl_cm": ocl_cm}


def build_deck(kind, header, netlist, parents):
    edited, top = BENCHES[kind](netlist)
    return "\n".join([f"rxafe loop gain: {kind}", header, edited] + parents + [SUPPLIES, top])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("kind", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    try:
        folder = post.run_dir()
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        parents = [(ROOT / name).read_text() for name in PARENTS]
        deck = folder / f"{args.kind}.sp"
        deck.write_text(build_deck(args.kind, header, netlist, parents))
    except (KeyError, OSError, netsplit.SplitError, wavefile.WaveError) as error:
        print(f"{args.kind}: cannot build the deck: {error}", file=sys.stderr)
        return 1
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{args.kind}.log").write_text(log)
    failed = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    if run.returncode != 0 or failed:
        print(f"{args.kind}: ngspice failed, see {args.kind}.log", file=sys.stderr)
        return 1
    try:
        post.emit(post.loop_figures(folder))
    except (wavefile.WaveError, loop.LoopError) as error:
        print(f"{args.kind}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
