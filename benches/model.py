"""Model bench: block parameters at the corner, 100 seeded draws of the model, and its MSB levels"""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.linearity import linearity, read_transitions, worst  # noqa: E402
from measure.spectrum import MeasureError, coherent_figures, read_draws  # noqa: E402
from measure.transitions import LEVELS, MSB_CODES, model_lsb, msb_figures, read_model_levels  # noqa: E402

DRAWS = 100
SAMPLES = 4096
CYCLES = 57 * SAMPLES // 128
MODEL_SOURCES = ["model/hoysar_model.sv", "model/model_tb.sv", "rtl/sar_logic.sv"]

# The plan's design aims, printed beside the rows
DNL_AIM_LSB = 0.35
SNDR_AIM_DB = 59


def run(command, folder, log_name):
    """Run one step, keep its output in the run folder, and stop on a failure."""
    print(f"running {' '.join(command)}", flush=True)
    with open(os.path.join(folder, log_name), "w") as log:
        result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        log.write(result.stdout)
    if result.returncode != 0:
        sys.stdout.write(result.stdout[-4000:])
        raise MeasureError(f"{command[0]} failed with status {result.returncode}")
    return result.stdout


def compile_model(folder):
    """Compile the model, its testbench and the logic for Icarus."""
    image = os.path.join(folder, "model.vvp")
    run(["iverilog", "-g2012", "-o", image] + [os.path.join(ROOT, source) for source in MODEL_SOURCES],
        folder, "iverilog.log")
    return image


def read_comparators(path, draws=DRAWS):
    """The comparator that each draw took, from 'draw comparator' lines."""
    taken = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                draw, comparator = (int(field) for field in fields)
            except ValueError:
                raise MeasureError(f"{path}:{number}: expected 'draw comparator'") from None
            if draw in taken or comparator < 0:
                raise MeasureError(f"{path}:{number}: draw {draw} twice or a negative comparator")
            taken[draw] = comparator
    if sorted(taken) != list(range(draws)):
        raise MeasureError(f"{path}: expected draws 0 to {draws - 1}")
    return taken


def worst_draw(figures, name, lowest=False):
    """The draw with the largest figure, or the smallest if lowest; the first on a tie."""
    if not figures:
        raise MeasureError("no draw to pick from")
    pick = min if lowest else max
    return pick(sorted(figures), key=lambda draw: figures[draw][name])


def record_figures(codes_path, transitions_path, draws=DRAWS, samples=SAMPLES):
    """Worst SNDR and SFDR, and worst DNL and INL magnitudes, over the draws."""
    records = read_draws(codes_path, samples)
    levels = read_transitions(transitions_path)
    if sorted(records) != list(range(draws)) or sorted(levels) != list(range(draws)):
        raise MeasureError(f"expected draws 0 to {draws - 1} in both records")
    figures = {}
    for draw in range(draws):
        spectrum = coherent_figures(records[draw], CYCLES, repeated=True)
        dnl, inl = linearity(levels[draw])
        figures[draw] = {
            "sndr_db": spectrum["sndr_db"],
            "sfdr_db": spectrum["sfdr_db"],
            "dnl_lsb": abs(worst(dnl)[0]),
            "inl_lsb": abs(worst(inl)[0]),
        }
    return figures


def msb_record(path):
    """The model's levels about mid-scale, code widths and DNL, as printed figures."""
    gains, levels = read_model_levels(path)
    lsb = model_lsb(gains)
    widths, dnl, _ = msb_figures({"model": levels}, lsb)
    figures = {f"model_t{k}_lsb": f"{levels[k] / lsb:.4f}" for k in LEVELS}
    figures.update({f"model_width_{code}_lsb": f"{widths['model'][code]:.4f}" for code in MSB_CODES})
    figures["model_lsb_mv"] = f"{lsb * 1e3:.5f}"
    figures["model_msb_dnl_lsb"] = f"{abs(dnl):.4f}"
    figures["model_msb_dnl_signed_lsb"] = f"{dnl:.4f}"
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    parameters = os.path.join(folder, "params.txt")
    codes = os.path.join(folder, "codes.txt")
    transitions = os.path.join(folder, "transitions.txt")
    ideal_codes = os.path.join(folder, "codes_ideal_switch.txt")
    comparators = os.path.join(folder, "comparators.txt")
    msb_levels = os.path.join(folder, "model_levels.txt")
    try:
        # Measure the blocks at this corner
        output = run([sys.executable, os.path.join(ROOT, "model/parameters.py"), "--comparators", folder],
                     folder, "parameters.log")
        sys.stdout.write(output)
        if not os.path.exists(parameters):
            raise MeasureError("the parameter run wrote no params.txt")

        # Run the draws
        image = compile_model(folder)
        output = run(["vvp", "-n", image, f"+params={parameters}", f"+codes={codes}",
                      f"+transitions={transitions}", f"+ideal_codes={ideal_codes}", f"+comparators={comparators}",
                      f"+draws={DRAWS}", f"+samples={SAMPLES}"],
                     folder, "model.log")
        summary = [line for line in output.splitlines() if line.startswith("model_tb:")]
        if not summary or f"{DRAWS} draws" not in summary[-1]:
            raise MeasureError("the model run did not finish its draws")
        print(summary[-1])

        # Judge every draw
        figures = record_figures(codes, transitions)
        taken = read_comparators(comparators)
        ideal = coherent_figures(read_draws(ideal_codes, SAMPLES)[0], CYCLES, repeated=True)

        # Find the levels about mid-scale, noise off and no draw
        if os.path.exists(msb_levels):
            os.remove(msb_levels)
        run(["vvp", "-n", image, f"+params={parameters}", f"+msb={msb_levels}"], folder, "model_msb.log")
        msb = msb_record(msb_levels)
    except (OSError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    draws = sorted(figures)
    sndr_draw = worst_draw(figures, "sndr_db", lowest=True)
    sfdr_draw = worst_draw(figures, "sfdr_db", lowest=True)
    dnl_draw = worst_draw(figures, "dnl_lsb")
    inl_draw = worst_draw(figures, "inl_lsb")
    print(f"sndr_db = {figures[sndr_draw]['sndr_db']:.2f}")
    print(f"sfdr_db = {figures[sfdr_draw]['sfdr_db']:.2f}")
    print(f"dnl_lsb = {figures[dnl_draw]['dnl_lsb']:.3f}")
    print(f"inl_lsb = {figures[inl_draw]['inl_lsb']:.3f}")
    print(f"dnl_aim_lsb = {DNL_AIM_LSB}")
    print(f"sndr_aim_db = {SNDR_AIM_DB}")
    for name, draw in (("sndr", sndr_draw), ("sfdr", sfdr_draw), ("dnl", dnl_draw), ("inl", inl_draw)):
        print(f"worst_{name}_draw = {draw}")
        print(f"worst_{name}_comparator = {taken[draw]}")
    ordered = sorted(figures[d]["sndr_db"] for d in draws)
    print(f"median_sndr_db = {ordered[len(ordered) // 2]:.2f}")

    # Draw 0 through the measured and an ideal switch, with the same noise
    print(f"draw0_sndr_db = {figures[0]['sndr_db']:.2f}")
    print(f"draw0_ideal_switch_sndr_db = {ideal['sndr_db']:.2f}")
    print(f"draw0_sfdr_db = {figures[0]['sfdr_db']:.2f}")
    print(f"draw0_ideal_switch_sfdr_db = {ideal['sfdr_db']:.2f}")

    # MSB levels with the parameters' own devices, to set beside the transition bench
    for name, value in msb.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
