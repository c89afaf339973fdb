"""Agreement bench: the converter's DC levels on transistors and in the model, at one corner"""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from benches.converter_post import CONVERSIONS, read_wrdata  # noqa: E402
from benches.model import compile_model, run  # noqa: E402
from measure.code_error import code_error  # noqa: E402
from measure.spectrum import MeasureError  # noqa: E402

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def converter_deck(header, netlist):
    """The converter bench as a deck of its own, on this corner's models and cells."""
    with open(os.path.join(ROOT, "benches/converter.sp")) as handle:
        lines = handle.read().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", ROOT)
    return (f"* Hoysar converter, transistor codes for the agreement bench\n"
            f".include {header}\n.include {netlist}\n{body}\n")


def read_codes(path, count):
    """Read 'input code' lines written by the model's testbench."""
    codes = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise MeasureError(f"{path}:{number}: expected 'input code'")
            try:
                codes.append(int(fields[1]))
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a code") from None
    if len(codes) != count:
        raise MeasureError(f"{path}: expected {count} codes, got {len(codes)}")
    return codes


def largest_difference(first, second):
    """Largest code difference, with its sign and index."""
    if len(first) != len(second) or not first:
        raise MeasureError("the two code lists differ in length")
    index = max(range(len(first)), key=lambda i: abs(first[i] - second[i]))
    return first[index] - second[index], index


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        print("error: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 1
    parameters = os.path.join(folder, "params.txt")
    try:
        # Measure the blocks at this corner
        output = run([sys.executable, os.path.join(ROOT, "model/parameters.py"), folder], folder, "parameters.log")
        sys.stdout.write(output)
        if not os.path.exists(parameters):
            raise MeasureError("the parameter run wrote no params.txt")

        # Convert the DC levels on transistors
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)
        with open(os.path.join(folder, "converter.sp"), "w") as handle:
            handle.write(converter_deck(header, netlist))
        conversions = os.path.join(folder, "conversions.txt")
        if os.path.exists(conversions):
            os.remove(conversions)
        print("running the converter transient", flush=True)
        result = subprocess.run(["ngspice", "-b", "converter.sp", "-o", "converter.log"], cwd=folder,
                                stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
        with open(os.path.join(folder, "converter.log")) as handle:
            log = handle.read()
        if result.returncode != 0 or "conversions_written = 16" not in log:
            raise MeasureError(f"the converter transient failed (status {result.returncode}); see converter.log")
        rows = read_wrdata(conversions)
        if len(rows) != CONVERSIONS:
            raise MeasureError(f"expected {CONVERSIONS} conversions, got {len(rows)}")
        levels = [int(round(row[0])) for row in rows]
        inputs = [row[1] for row in rows]
        transistor = [int(round(row[2])) for row in rows]

        # Convert the same inputs in the model, noise off
        inputs_path = os.path.join(folder, "inputs.txt")
        outputs_path = os.path.join(folder, "model_codes.txt")
        with open(inputs_path, "w") as handle:
            handle.write("".join(f"{value:.9e}\n" for value in inputs))
        image = compile_model(folder)
        run(["vvp", "-n", image, f"+params={parameters}", f"+inputs={inputs_path}", f"+outputs={outputs_path}"],
            folder, "model.log")
        model = read_codes(outputs_path, CONVERSIONS)

        difference, index = largest_difference(model, transistor)
        transistor_error = code_error(levels, inputs, transistor)[0]
        model_error = code_error(levels, inputs, model)[0]
    except (OSError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for number, (volts, ours, theirs) in enumerate(zip(inputs, model, transistor), 1):
        print(f"conversion {number}: input {volts * 1e3:+.3f} mV, transistors {theirs}, model {ours}")
    print(f"code_diff_lsb = {abs(difference)}")
    print(f"largest_difference_at = {index + 1}")
    print(f"transistor_code_error_lsb = {abs(transistor_error):.3f}")
    print(f"model_code_error_lsb = {abs(model_error):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
