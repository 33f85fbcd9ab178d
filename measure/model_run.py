# ============================================================================
# model_run.py  window counts of the Verilog-A model
# ============================================================================
import os

from measure.model_fit import (COLD_C, HOT_C, I_REF, I_WIN, LONG_WINDOW_CYCLES,
                               WINDOW_SOURCE_RESISTANCE)
from measure.spice import Deck, run_decks
from measure.waveform import read_values

# Windows and settings of the model's counts
WINDOW_CYCLES         = 64
POWER4_TEMPERATURES_C = (0, 25, 50, 70)
RATIO_SETTING_MEV     = 100
POWER4_SETTING_MEV    = 200

# ngspice's own temperature, which a deck without the corner's header keeps
SIMULATOR_DEFAULT_C   = 27


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def model_line(name, parameters):
    fields = " ".join(f"{key}={value:.9g}" for key, value in parameters.items())
    return f".model {name} tally {fields}"


def model_deck(ratio, power4, ring):
    """Model cards of both settings, 100 meV at 0 and 70 C, 200 meV at four temperatures."""
    instances = []
    measures = []
    cases = [(name, celsius, "tally_ratio", WINDOW_CYCLES)
             for name, celsius in (("cold", COLD_C), ("hot", HOT_C))]
    cases += [(f"4_{celsius}", celsius, "tally_power4", LONG_WINDOW_CYCLES)
              for celsius in POWER4_TEMPERATURES_C]
    for name, celsius, card, cycles in cases:
        instances += [f"VTEMP_{name} temp_{name} 0 {celsius}",
                      f"N_{name} temp_{name} signal_{name} window_{name} {card}"]
        measures += [f"meas tran phase_{name} find v(signal_{name}) when v(window_{name})={cycles}",
                     f"print phase_{name} >> model_run.txt"]
    slowest = min(ring["k_cold"], ring["k_hot"]) * I_WIN
    stop = 1.2 * LONG_WINDOW_CYCLES / slowest
    text = f"""\
* model run: window counts of the Verilog-A model
{model_line("tally_ratio", {**ratio, **ring})}
{model_line("tally_power4", {**power4, **ring})}

* Temperatures in C, as voltages
{chr(10).join(instances)}

.control
shell rm -f model_run.txt
tran {stop / 2000:.6g} {stop:.6g} 0 {stop / 2000:.6g} uic
{chr(10).join(measures)}
.endc

.end
"""
    # The model reads its temperature from TEMP, and the deck has no header
    return Deck(text, (SIMULATOR_DEFAULT_C,))


# ----------------------------------------------------------------------------
# Cards and run
# ----------------------------------------------------------------------------
def model_parameters(settings, pins, constants):
    ring = {"iref": I_REF, "iwin": I_WIN, "gwin": 1 / WINDOW_SOURCE_RESISTANCE,
            "vwin_cold": pins[COLD_C], "vwin_hot": pins[HOT_C],
            "k_cold": constants[COLD_C], "k_hot": constants[HOT_C]}
    cards = {nominal: {key: fitted[key] for key in ("dea", "gain", "ileak", "eleak")}
             for nominal, fitted in settings.items()}
    return cards[RATIO_SETTING_MEV], cards[POWER4_SETTING_MEV], ring


def model_run(directory, ratio, power4, ring):
    run_decks(directory, {"model_run.sp": model_deck(ratio, power4, ring)})
    keys = ["phase_cold", "phase_hot"] + [f"phase_4_{celsius}" for celsius in POWER4_TEMPERATURES_C]
    return read_values(os.path.join(directory, "model_run.txt"), keys)
