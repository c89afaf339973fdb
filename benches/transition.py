"""Transition bench: codes 511 and 512 on transistors"""

import argparse
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.spectrum import MeasureError  # noqa: E402
from measure.transitions import brackets, gain_lsb, msb_figures, read_conversions, transition_levels  # noqa: E402

GAIN_LEVEL = 0.4
RESOLUTION = 0.05
TOLERANCE = re.compile(r"^\.option reltol=\S+$", re.MULTILINE)

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def search_deck(header, netlist, reltol=None):
    """The transition deck on this corner's models and cells, at its own or another tolerance."""
    with open(os.path.join(ROOT, "benches/transition.sp")) as handle:
        lines = handle.read().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", ROOT)
    if len(TOLERANCE.findall(body)) != 1:
        raise MeasureError("benches/transition.sp must set its tolerance on exactly one .option reltol line")
    if reltol is not None:
        body = TOLERANCE.sub(f".option reltol={reltol:g}", body)
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def search(folder, header, netlist, reltol):
    """Run the transistor search and return its transition levels and LSB."""
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    with open(os.path.join(folder, "transition.sp"), "w") as handle:
        handle.write(search_deck(header, netlist, reltol))
    print("running the transistor search", flush=True)
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "transition.sp", "-o", "transition.log"], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    minutes = (time.monotonic() - start) / 60
    with open(os.path.join(folder, "transition.log")) as handle:
        log = handle.read()
    errors = [line.strip() for line in log.splitlines() if line.strip().startswith("error:")]
    if result.returncode != 0 or errors or "conversions = " not in log:
        raise MeasureError(f"the transistor search failed (status {result.returncode}"
                           f"{', ' + errors[0] if errors else ''}); see transition.log")
    records = read_conversions(log)
    for volts, code, role, k, side in records:
        print(f"  {volts * 1e3:+10.5f} mV  code {code:4d}  {role}{f' {k} from {side}' if k else ''}")
    lsb = gain_lsb(records, GAIN_LEVEL)
    levels = transition_levels(brackets(records), lsb, RESOLUTION)
    return levels, lsb, len(records), minutes


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reltol", type=float, help="run the search at this tolerance instead of the deck's")
    arguments = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        print("error: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 1
    try:
        levels, lsb, conversions, minutes = search(folder, header, netlist, arguments.reltol)
        widths, dnl, hysteresis = msb_figures(levels, lsb)
    except (OSError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for side in ("below", "above"):
        for k in (511, 512, 513):
            print(f"t{k}_{side}_lsb = {levels[side][k] / lsb:.4f}")
        for code in (511, 512):
            print(f"width_{code}_{side}_lsb = {widths[side][code]:.4f}")
    print(f"lsb_mv = {lsb * 1e3:.5f}")
    print(f"msb_dnl_lsb = {abs(dnl):.4f}")
    print(f"msb_dnl_signed_lsb = {dnl:.4f}")
    print(f"msb_hysteresis_lsb = {hysteresis:.4f}")
    print(f"search_conversions = {conversions}")
    print(f"search_minutes = {minutes:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
