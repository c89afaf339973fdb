"""Transition bench: codes 511 and 512 on transistors, and in the model at the same corner"""

import argparse
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from benches.model import compile_model, run  # noqa: E402
from measure.spectrum import MeasureError  # noqa: E402
from measure.transitions import (brackets, gain_lsb, model_lsb, msb_figures, read_conversions,  # noqa: E402
                                 read_model_levels, transition_levels)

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


def model_levels(folder):
    """Measure the blocks at this corner and find the model's levels about mid-scale."""
    parameters = os.path.join(folder, "params.txt")
    output = run([sys.executable, os.path.join(ROOT, "model/parameters.py"), folder], folder, "parameters.log")
    sys.stdout.write(output)
    if not os.path.exists(parameters):
        raise MeasureError("the parameter run wrote no params.txt")
    path = os.path.join(folder, "model_levels.txt")
    if os.path.exists(path):
        os.remove(path)
    image = compile_model(folder)
    run(["vvp", "-n", image, f"+params={parameters}", f"+msb={path}"], folder, "model.log")
    gains, levels = read_model_levels(path)
    return {"model": levels}, model_lsb(gains)


def draws_mismatch(header):
    """Whether the corner's header switches the kit's mismatch on."""
    with open(header) as handle:
        text = handle.read()
    switches = re.findall(r"^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    if len(switches) != 1:
        raise MeasureError(f"{header} sets MC_MM_SWITCH {len(switches)} times, not once")
    return float(switches[0]) != 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reltol", type=float, help="run the search at this tolerance instead of the deck's")
    parser.add_argument("--no-model", action="store_true", help="leave out the model's figures")
    arguments = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        print("error: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 1
    try:
        mismatch = draws_mismatch(header)
        levels, lsb, conversions, minutes = search(folder, header, netlist, arguments.reltol)
        widths, dnl, hysteresis = msb_figures(levels, lsb)
        if not arguments.no_model:
            model, model_step = model_levels(folder)
            model_widths, model_dnl, _ = msb_figures(model, model_step)
    except (OSError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # transistor figures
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

    # model figures at the same corner and sample
    # With mismatch on, the parameter decks expand their devices in another order
    # and so draw other devices from the same seed.
    if not arguments.no_model:
        print(f"model_same_devices = {0 if mismatch else 1}")
        for k in (511, 512, 513):
            print(f"model_t{k}_lsb = {model['model'][k] / model_step:.4f}")
        for code in (511, 512):
            print(f"model_width_{code}_lsb = {model_widths['model'][code]:.4f}")
        print(f"model_lsb_mv = {model_step * 1e3:.5f}")
        print(f"model_msb_dnl_lsb = {abs(model_dnl):.4f}")
        print(f"model_msb_dnl_signed_lsb = {model_dnl:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
