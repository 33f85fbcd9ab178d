# ============================================================================
# arrhenius_law.py  known currents for the model bench's tests
# ============================================================================
import math

BOLTZMANN_EV = 8.617333262e-5
I_REF = 500e-9

# At 200 meV a 20 pA floor is about 3% of I_OUT at 70 C, so a fit that
# ignored it would move dEa' by several meV
DEA, GAIN, ILEAK, ELEAK = 0.2, 0.93, 20e-12, 0.95


def inverse_kt(celsius):
    return 1 / (BOLTZMANN_EV * (celsius + 273.15))


def signal(celsius, dea, gain):
    return gain * I_REF * math.exp(-dea * inverse_kt(celsius))


def floor(celsius, ileak, eleak):
    return ileak * math.exp(-eleak * (inverse_kt(celsius) - inverse_kt(70)))
