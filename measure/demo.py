# ============================================================================
# demo.py  block runs, fitted model and a short storage history
# ============================================================================
import os
import sys
import time

from measure import model_history
from measure.model_blocks import (BLOCK_TEMPERATURES_C, LEAK_TEMPERATURES_C, SETTINGS_MEV,
                                  block_current, block_runs, core_parameters)
from measure.model_fit import COLD_C, HOT_C
from measure.model_transistor import (RING_CURRENTS, ROOT, ring_constants, ring_deck,
                                      ring_periods_at)
from measure.spice import run_decks
from measure.waveform import MeasureError

FOLDER = os.path.join(ROOT, "build", "demo")
DEMO   = model_history.Storage(plateaus=((5, 1), (25, 1), (40, 1)), modes=((200, 4096),),
                               powers=(1, 4))


# ----------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------
def current_text(amperes):
    for scale, unit in ((1e-6, "uA"), (1e-9, "nA"), (1e-12, "pA")):
        if abs(amperes) >= scale:
            return f"{amperes / scale:.4g} {unit}"
    return f"{amperes / 1e-15:.4g} fA"


def columns(header, lines, left=1):
    """Text table; the first columns up to left are set flush left, the rest flush right."""
    widths = [max(len(text) for text in column) for column in zip(header, *lines)]
    return "\n".join(
        "  " + "  ".join(field.ljust(width) if index < left else field.rjust(width)
                         for index, (field, width) in enumerate(zip(line, widths))).rstrip()
        for line in [header, *lines])


def block_text(values):
    header = ["Setting"] + [f"{celsius} C" for celsius in BLOCK_TEMPERATURES_C]
    lines = [[f"{nominal} meV"] + [current_text(block_current(values, nominal, celsius))
                                   for celsius in BLOCK_TEMPERATURES_C]
             for nominal in SETTINGS_MEV]
    floors = ", ".join(f"{current_text(values[f'floor_t{celsius}'])} at {celsius} C"
                       for celsius in LEAK_TEMPERATURES_C)
    return columns(header, lines) + f"\n  Leakage floor of a core with every gate off: {floors}"


def ring_text(celsius, periods):
    lines = [[f"{celsius} C", current_text(current), f"{period * 1e6:.2f}",
              f"{1e-9 / (period * current):.2f}"]
             for current, period in zip(RING_CURRENTS[celsius], periods)]
    return columns(["Temperature", "Bias", "Period (us)", "f/I (Hz/nA)"], lines)


def fit_text(settings, constants):
    lines = [[f"{nominal} meV", f"{1000 * fitted['dea']:.2f}", f"{fitted['gain']:.4f}",
              f"{fitted['leak_scale']:.2f}", f"{fitted['residual']:.4f}"]
             for nominal, fitted in settings.items()]
    text = columns(["Setting", "dEa' (meV)", "g", "Floor kept", "Largest ln residual"], lines)
    return (text + f"\n  K = {constants[COLD_C] * 1e-9:.2f} Hz/nA at 0 C and "
            f"{constants[HOT_C] * 1e-9:.2f} Hz/nA at 70 C")


def history_text(rows):
    lines = [[f"{row['power']}", row["span"], f"{row['acc']}", f"{row['ideal']:.5g}",
              f"{row['error_pct']:+.2f}"] for row in rows]
    return columns(["Power", "Plateau", "ACC", "Ideal", "Error %"], lines, left=2)


# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------
def main(folder=FOLDER):
    start = time.monotonic()

    def step(title):
        print(f"\n{title} ({time.monotonic() - start:.0f} s)", flush=True)

    os.makedirs(folder, exist_ok=True)
    folder = os.path.abspath(folder)
    header, netlist, init = model_history.kit_files(folder)
    os.environ["SPICE_USERINIT_DIR"] = init
    print(f"tally at {model_history.CORNER}, {model_history.VDD} V, schematic cells; "
          f"runs in {folder}", flush=True)

    step("1. String and core: I_OUT into the signal ring's bias diode")
    values = block_runs(folder, header, netlist, model_history.VDD)
    print(block_text(values), flush=True)

    for celsius in RING_CURRENTS:
        step(f"2. One ring with its next stage at {celsius} C")
        run_decks(folder, {f"model_ring_{celsius}c.sp":
                           ring_deck(header, netlist, model_history.VDD, celsius)})
        periods = ring_periods_at(folder, model_history.VDD, celsius)
        print(ring_text(celsius, periods), flush=True)

    step("3. Fitted model: I_OUT = g I_REF exp(-dEa'/kT) + I_leak(T), f = K I")
    _, _, settings = core_parameters(values)
    constants, _ = ring_constants(folder, model_history.VDD)
    print(fit_text(settings, constants), flush=True)

    levels = [f"{celsius}" for celsius, _ in DEMO.plateaus]
    step(f"4. Storage history on the model: a day each at {', '.join(levels[:-1])} and "
         f"{levels[-1]} C, 200 meV, 4096-cycle windows")
    print("  ACC against the ideal Arrhenius integral of the same history", flush=True)
    cards, ring = model_history.fitted_cards(settings, constants, DEMO)
    rows = model_history.history(folder, cards, ring, DEMO)
    print(history_text(rows), flush=True)
    print("  The error follows g and the difference between dEa' and the setting. The record\n"
          "  of make model-history also normalises each power at 25 C, and replays the part\n"
          "  untrimmed and at string trim code 18.", flush=True)
    step("Done")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:2])
    except MeasureError as error:
        print(f"demo.py: {error}", file=sys.stderr)
        sys.exit(1)
