# ============================================================================
# model_run.py  window counts of the Verilog-A model
# ============================================================================
import math
import os

from measure.model_fit import (COLD_C, HOT_C, I_REF, I_WIN, LONG_WINDOW_CYCLES,
                               WINDOW_SOURCE_RESISTANCE, inverse_kt)
from measure.model_transistor import CHECK_RING, CHECK_TEMPERATURES_C
from measure.spice import Deck, run_decks
from measure.waveform import read_values

# Windows and settings of the model's counts. The check counts are read on
# the ratio setting's card.
WINDOW_CYCLES         = 64
POWER4_TEMPERATURES_C = (0, 25, 50, 70)
RATIO_SETTING_MEV     = 100
POWER4_SETTING_MEV    = 200

# ngspice's own temperature, which a deck without the corner's header keeps
SIMULATOR_DEFAULT_C   = 27

# The ring's frequency is read from the signal phase of a card whose I_OUT is
# the check bias, halfway through the run
RING_CARD_DEA = 0.1


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def model_line(name, parameters):
    fields = " ".join(f"{key}={value:.9g}" for key, value in parameters.items())
    return f".model {name} tally {fields}"


def ring_card(celsius, current):
    """Core card whose I_OUT at the given temperature is the given current."""
    gain = current / (I_REF * math.exp(-RING_CARD_DEA * inverse_kt(celsius)))
    return {"dea": RING_CARD_DEA, "gain": float(gain), "ileak": 0.0}


def run_stop(ring):
    """Length of the model run: 1.2 long windows of the slower window ring."""
    return 1.2 * LONG_WINDOW_CYCLES / (min(ring["k_cold"], ring["k_hot"]) * I_WIN)


def model_deck(ratio, power4, ring):
    """Window counts of both settings and the ring frequency at the check bias.

    100 meV at 0 and 70 C and at the check temperatures, 200 meV at four
    temperatures.
    """
    instances = []
    measures = []
    cases = [(name, celsius, "tally_ratio", WINDOW_CYCLES)
             for name, celsius in (("cold", COLD_C), ("hot", HOT_C))]
    cases += [(f"4_{celsius}", celsius, "tally_power4", LONG_WINDOW_CYCLES)
              for celsius in POWER4_TEMPERATURES_C]
    cases += [(f"out_{celsius}", celsius, "tally_ratio", WINDOW_CYCLES)
              for celsius in CHECK_TEMPERATURES_C]
    for name, celsius, card, cycles in cases:
        instances += [f"VTEMP_{name} temp_{name} 0 {celsius}",
                      f"N_{name} temp_{name} signal_{name} window_{name} {card}"]
        measures += [f"meas tran phase_{name} find v(signal_{name}) when v(window_{name})={cycles}",
                     f"print phase_{name} >> model_run.txt"]
    stop = run_stop(ring)
    celsius, current = CHECK_RING
    instances += [f"VTEMP_ring temp_ring 0 {celsius}",
                  "N_ring temp_ring signal_ring window_ring tally_ring"]
    measures += [f"meas tran phase_ring find v(signal_ring) at={stop / 2:.6g}",
                 f"let ring_hz = phase_ring / {stop / 2:.6g}",
                 "print ring_hz >> model_run.txt"]
    text = f"""\
* model run: window counts of the Verilog-A model
{model_line("tally_ratio", {**ratio, **ring})}
{model_line("tally_power4", {**power4, **ring})}
{model_line("tally_ring", {**ring_card(celsius, current), **ring})}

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
    keys = (["phase_cold", "phase_hot", "ring_hz"]
            + [f"phase_4_{celsius}" for celsius in POWER4_TEMPERATURES_C]
            + [f"phase_out_{celsius}" for celsius in CHECK_TEMPERATURES_C])
    return read_values(os.path.join(directory, "model_run.txt"), keys)
