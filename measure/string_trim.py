# ============================================================================
# string_trim.py  trim code of the setting string in decks
# ============================================================================
from measure.waveform import MeasureError

BITS      = 5
UNTRIMMED = 16
CODES     = 1 << BITS

# One code moves VG1 by R_F = FS RT / 125 of string resistance, 0.4 meV at
# every setting
STEP_MEV  = 0.4


def check_code(code):
    if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code < CODES:
        raise MeasureError(f"trim code {code!r} is not a whole number from 0 to {CODES - 1}")
    return code


def trim_nets():
    """TRIM0 to TRIM4 of the string, as the sources below name them."""
    return " ".join(f"trim{bit}" for bit in range(BITS))


def trim_sources(vdd, code):
    """Bit sources of one trim code, each behind 1 kohm."""
    check_code(code)
    lines = [f"* Trim code {code}"]
    for bit in range(BITS):
        level = vdd if code >> bit & 1 else 0
        lines += [f"VTRIM{bit} trim{bit}_s 0      {level:g}",
                  f"RTRIM{bit} trim{bit}_s trim{bit}  1k"]
    return "\n".join(lines) + "\n"
