# ============================================================================
# model_blocks.py  block runs of the string and core, and their fit
# ============================================================================
import os

from measure.model_fit import core_current, fit_core_and_floor, fit_leakage
from measure.spice import Deck, run_decks
from measure.string_trim import UNTRIMMED, trim_nets, trim_sources
from measure.waveform import read_values

SETTINGS_MEV         = (50, 100, 150, 200)
BLOCK_TEMPERATURES_C = (0, 25, 50, 70)

# The floor is measured where it stands well above the simulator's junction
# conductance, which does not fall with temperature
LEAK_TEMPERATURES_C = (50, 70)

# Initial guess of the core's operating point: the typical core at 25 C, each
# node at 50 meV and its change a setting step, d1 and d2 below VDD. From
# ngspice's own start most block ops needed gmin stepping, and where stepping
# failed the transient fallback could settle in a wrong state.
CORE_GUESS = {
    "g1":   (0.395,  0.0),
    "tail": (0.225,  0.0),
    "sl":   (0.062,  0.0575),
    "x":    (1.072, -0.092),
    "y":    (0.487, -0.076),
}
CORE_GUESS_BELOW_VDD = {
    "d1": (0.970,  0.0),
    "d2": (0.851, -0.085),
}


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def selection(setting):
    return setting & 1, setting >> 1


def core_nodeset(instance, vdd, step):
    """.nodeset line of one core; step is the setting's index, or a parameter expression of it."""
    def guess(value, change):
        if change == 0:
            return f"{value:.4g}"
        if isinstance(step, str):
            return f"{{{value:.4g}{change:+.4g}*({step})}}"
        return f"{value + change * step:.4g}"

    guesses = {**CORE_GUESS, **{node: (vdd - value, -change)
                                for node, (value, change) in CORE_GUESS_BELOW_VDD.items()}}
    return ".nodeset " + " ".join(f"v({instance}.{node})={guess(*entry)}"
                                  for node, entry in guesses.items())


def bench_sources(vdd, reference=True):
    """Supplies and bench references of the string and core, SEL lines from sel0 and sel1."""
    iref = "IREF   vdd    iref   500n\nRIREF  vdd    iref   10G\n" if reference else ""
    return f"""\
VDD    vdd    0      {vdd}
VREFS  vref_s 0      0.9
RREFS  vref_s vref   1k
{iref}VSEL0  sel0_s 0      {{{vdd}*sel0}}
VSEL1  sel1_s 0      {{{vdd}*sel1}}
RSEL0  sel0_s sel0   1k
RSEL1  sel1_s sel1   1k
{trim_sources(vdd, UNTRIMMED)}"""


def block_deck(header, netlist, vdd):
    control = []
    temperatures = []
    for setting in range(len(SETTINGS_MEV)):
        sel0, sel1 = selection(setting)
        control += [f"alterparam sel0 = {sel0}", f"alterparam sel1 = {sel1}", "reset"]
        for celsius in BLOCK_TEMPERATURES_C:
            control += [f"option temp = {celsius}", "op",
                        f"let iout_s{setting}_t{celsius} = -i(vam)",
                        f"print iout_s{setting}_t{celsius} >> model_blocks.txt", "destroy all"]
            temperatures.append(celsius)
    text = f"""\
* model blocks: I_OUT at four temperatures and settings
.include {header}
.include {netlist}

.param sel0 = 0
.param sel1 = 0

* With the trim tree in the string, the schematic core at 200 meV and 0 C
* needs more than the default 100 DC iterations, and source stepping then
* failed
.option itl1=1000

* Initial guess of the core's operating point at each setting. From it
* Newton's method converges without stepping, and with the default reltol it
* stopped up to 0.2% away from the solution, so reltol is tightened.
{core_nodeset("xcore", vdd, "sel0+2*sel1")}
.option reltol=1e-6

* ----------------------------------------------------------------------------
* Supplies and bench references
* ----------------------------------------------------------------------------
{bench_sources(vdd)}
* ----------------------------------------------------------------------------
* String and core, loaded by the signal ring's bias network
* ----------------------------------------------------------------------------
XSTR   vref sel0 sel1 {trim_nets()} vg1 vg2 vdd 0 dea_string
XCORE  vg1 vg2 iref iout vdd 0 tl_core
VAM    iout iring 0
XRING  iring nb nc vdd 0 ring_bias

.control
shell rm -f model_blocks.txt
{chr(10).join(control)}
.endc

.end
"""
    return Deck(text, tuple(temperatures))


def floor_deck(header, netlist, vdd):
    """Leakage floor of a core with every gate off, at the 50 meV setting."""
    control = []
    for celsius in LEAK_TEMPERATURES_C:
        control += [f"option temp = {celsius}", "op", f"let floor_t{celsius} = -i(vamf)",
                    f"print floor_t{celsius} >> model_floor.txt", "destroy all"]
    text = f"""\
* model floor: leakage floor of the core's output at two temperatures
.include {header}
.include {netlist}

.param sel0 = 0
.param sel1 = 0

* The floor's nodes settle on femtoamperes, where the block runs' tight
* reltol does not converge, so the floor has a deck of its own with the
* default tolerances.

* ----------------------------------------------------------------------------
* Supplies and bench references
* ----------------------------------------------------------------------------
{bench_sources(vdd, reference=False)}
* ----------------------------------------------------------------------------
* String and a core with every gate off
* ----------------------------------------------------------------------------
* The core has its reference pin held 0.3 V below VSS, so that every nfet
* gate in it is off and only the junction leakage of its output node reaches
* the ring's bias. At VSS the output device's channel would still carry
* several pA at 70 C.
XSTR   vref sel0 sel1 {trim_nets()} vg1 vg2 vdd 0 dea_string
VIREFF irefn  0      -0.3
RIREFF irefn  ireff  1k
XCOREF vg1 vg2 ireff ioutf vdd 0 tl_core
VAMF   ioutf  iringf 0
XRINGF iringf nbf ncf vdd 0 ring_bias

.control
shell rm -f model_floor.txt
{chr(10).join(control)}
.endc

.end
"""
    return Deck(text, LEAK_TEMPERATURES_C)


# ----------------------------------------------------------------------------
# Readings and fit
# ----------------------------------------------------------------------------
def block_keys():
    return [f"iout_s{setting}_t{celsius}"
            for setting in range(len(SETTINGS_MEV)) for celsius in BLOCK_TEMPERATURES_C]


def floor_keys():
    return [f"floor_t{celsius}" for celsius in LEAK_TEMPERATURES_C]


def block_current(values, setting_mev, celsius):
    return values[f"iout_s{SETTINGS_MEV.index(setting_mev)}_t{celsius}"]


def core_parameters(values):
    """Measured floor, and the fit of every setting with the part of it kept."""
    ileak, eleak = fit_leakage(LEAK_TEMPERATURES_C,
                               [values[f"floor_t{celsius}"] for celsius in LEAK_TEMPERATURES_C])
    settings = {}
    for nominal in SETTINGS_MEV:
        currents = [block_current(values, nominal, celsius) for celsius in BLOCK_TEMPERATURES_C]
        scale, dea, gain, residual = fit_core_and_floor(BLOCK_TEMPERATURES_C, currents,
                                                        ileak, eleak)
        settings[nominal] = {"dea": dea, "gain": gain, "residual": residual,
                             "leak_scale": scale, "ileak": scale * ileak, "eleak": eleak}
    return ileak, eleak, settings


def model_deviation_pct(values, fitted, nominal):
    """Largest deviation of the model's I_OUT from the block runs of one setting, in percent."""
    worst = 0.0
    for celsius in BLOCK_TEMPERATURES_C:
        model = core_current(celsius, fitted["dea"], fitted["gain"], fitted["ileak"],
                             fitted["eleak"])
        worst = max(worst, abs(model / block_current(values, nominal, celsius) - 1) * 100)
    return float(worst)


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
def block_runs(directory, header, netlist, vdd):
    """I_OUT of every setting and temperature, and the leakage floor."""
    run_decks(directory, {"model_blocks.sp": block_deck(header, netlist, vdd),
                          "model_floor.sp": floor_deck(header, netlist, vdd)})
    return {**read_values(os.path.join(directory, "model_blocks.txt"), block_keys()),
            **read_values(os.path.join(directory, "model_floor.txt"), floor_keys())}
