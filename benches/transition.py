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
from measure.transitions import (brackets, gain_lsb, msb_figures, msb_history, read_conversions,  # noqa: E402
                                 transition_levels)

GAIN_LEVEL = 0.4
RESOLUTION = 0.05
TOLERANCE = re.compile(r"^\.option reltol=\S+$", re.MULTILINE)
PARAMETERS = ("vcm", "history")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def search_deck(header, netlist, reltol=None, values=None):
    """The transition deck on this corner's models and cells, at its own or another tolerance.

    values sets the deck's parameters vcm and history in place of its defaults.
    """
    with open(os.path.join(ROOT, "benches/transition.sp")) as handle:
        lines = handle.read().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", ROOT)
    if len(TOLERANCE.findall(body)) != 1:
        raise MeasureError("benches/transition.sp must set its tolerance on exactly one .option reltol line")
    if reltol is not None:
        body = TOLERANCE.sub(f".option reltol={reltol:g}", body)
    for name in PARAMETERS:
        line = re.compile(rf"^\.param {name} = \S+$", re.MULTILINE)
        if len(line.findall(body)) != 1:
            raise MeasureError(f"benches/transition.sp must set {name} on exactly one .param line")
        if values and name in values:
            body = line.sub(f".param {name} = {values[name]:g}", body)
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def parameters(environment):
    """vcm and history from signoff's SIGNOFF_VCM and SIGNOFF_HISTORY, where a row sets them."""
    values = {}
    for name in PARAMETERS:
        text = environment.get(f"SIGNOFF_{name.upper()}")
        if text is None:
            continue
        try:
            values[name] = float(text)
        except ValueError:
            raise MeasureError(f"SIGNOFF_{name.upper()} is {text!r}, not a number") from None
    if not 0.5 <= values.get("vcm", 0.9) <= 1.3:
        raise MeasureError(f"the input common mode {values['vcm']} V is outside 0.5 to 1.3 V")
    if values.get("history", 0) not in (0, 1):
        raise MeasureError(f"history is {values['history']:g}, not 0 or 1")
    return values


def search(folder, header, netlist, reltol, values):
    """Run the transistor search and return what evaluate gives, and its minutes."""
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    with open(os.path.join(folder, "transition.sp"), "w") as handle:
        handle.write(search_deck(header, netlist, reltol, values))
    print(f"running the transistor search at {values.get('vcm', 0.9):g} V common mode"
          f"{', with both histories' if values.get('history') else ''}", flush=True)
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "transition.sp", "-o", "transition.log"], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    minutes = (time.monotonic() - start) / 60
    with open(os.path.join(folder, "transition.log")) as handle:
        log = handle.read()
    return evaluate(log, result.returncode, values) + (minutes,)


def evaluate(log, status, values):
    """Levels, LSB, records and history figure from the deck's log and exit status.

    With history = 1, a search that failed while the codes follow the history
    gives the history figure alone, and no levels.
    """
    errors = [line.strip() for line in log.splitlines() if line.strip().startswith("error:")]
    if status != 0 or errors or "conversions = " not in log:
        message = (f"the transistor search failed (status {status}"
                   f"{', ' + errors[0] if errors else ''}); see transition.log")
        if status != 0 or not values.get("history"):
            raise MeasureError(message)

        # A search that the history upset is reported as that history.
        try:
            records = read_conversions(log)
            history = msb_history(records)
        except MeasureError as error:
            raise MeasureError(f"{message}; no history figure: {error}") from None
        if history == 0:
            raise MeasureError(f"{message}; the codes do not follow the history")
        show(records)
        reason = errors[0].removeprefix("error: ") if errors else "the log has no end"
        print(f"the MSB search did not close, so its DNL figures are not printed ({reason})")
        return None, None, records, history

    records = read_conversions(log)
    show(records)
    history = msb_history(records) if values.get("history") else None
    lsb = gain_lsb(records, GAIN_LEVEL)
    levels = transition_levels(brackets(records), lsb, RESOLUTION)
    return levels, lsb, records, history


def show(records):
    """Print every conversion as the search made it."""
    for volts, code, role, k, side in records:
        print(f"  {volts * 1e3:+10.5f} mV  code {code:4d}  {role}{f' {k} from {side}' if k else ''}")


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
        values = parameters(os.environ)
        levels, lsb, records, history, minutes = search(folder, header, netlist, arguments.reltol, values)
        if levels is not None:
            widths, dnl, hysteresis = msb_figures(levels, lsb)
    except (OSError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    if history is not None:
        print(f"msb_history_lsb = {history}")
        print(f"history_conversions = {sum(role == 'history' for _, _, role, _, _ in records)}")
    print(f"search_conversions = {len(records)}")
    print(f"search_minutes = {minutes:.2f}")
    if levels is None:
        return 0

    for side in ("below", "above"):
        for k in (511, 512, 513):
            print(f"t{k}_{side}_lsb = {levels[side][k] / lsb:.4f}")
        for code in (511, 512):
            print(f"width_{code}_{side}_lsb = {widths[side][code]:.4f}")
    print(f"lsb_mv = {lsb * 1e3:.5f}")
    print(f"msb_dnl_lsb = {abs(dnl):.4f}")
    print(f"msb_dnl_signed_lsb = {dnl:.4f}")
    print(f"msb_hysteresis_lsb = {hysteresis:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
