# ============================================================================
# test_iso_views.py  RTL and transistor views of the isolation cells
# ============================================================================
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "tally_iso.sv"
SPICE = ROOT / "ip" / "tally_iso.spice"

# Pin order of the kit's SPICE subcircuits
KIT_PINS = {
    "sky130_fd_sc_hd__inv_1":                  ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "sky130_fd_sc_hd__lpflow_inputiso1p_1":    ["A", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "X"],
    "sky130_fd_sc_hd__lpflow_inputisolatch_1": ["D", "SLEEP_B", "VGND", "VNB", "VPB", "VPWR", "Q"],
}
POWER = {"VGND": "VSS", "VNB": "VSS", "VPB": "VDD", "VPWR": "VDD"}


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------
def spice_cells(text):
    """Kit cells of the tally_iso subcircuit as sorted (cell, pin/net) lists."""
    body = re.search(r"^\.subckt tally_iso\b.*?^\.ends", text, re.MULTILINE | re.DOTALL)
    if body is None:
        raise ValueError("no tally_iso subcircuit")
    lines = body.group(0).replace("\n+", " ").splitlines()
    cells = []
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        cell = fields[-1]
        if cell not in KIT_PINS:
            raise ValueError(f"unexpected cell {cell}")
        nets = fields[1:-1]
        if len(nets) != len(KIT_PINS[cell]):
            raise ValueError(f"{fields[0]} has {len(nets)} nets")
        pins = dict(zip(KIT_PINS[cell], nets))
        for pin, rail in POWER.items():
            if pins.pop(pin) != rail:
                raise ValueError(f"{fields[0]} has {pin} off {rail}")
        cells.append((cell, tuple(sorted(pins.items()))))
    return sorted(cells)


def rtl_cells(netlist):
    """Kit cells of the elaborated tally_iso, nets named as in the SPICE view."""
    module = netlist["modules"]["tally_iso"]
    names = {}
    for port, entry in module["ports"].items():
        bits = entry["bits"]
        for index, bit in enumerate(bits):
            names[bit] = port + (str(index) if len(bits) > 1 else "")
    for name, entry in module["netnames"].items():
        if len(entry["bits"]) == 1:
            names.setdefault(entry["bits"][0], name.upper())
    cells = []
    for cell in module["cells"].values():
        pins = tuple(sorted((pin, names[bits[0]]) for pin, bits in cell["connections"].items()))
        cells.append((cell["type"], pins))
    return sorted(cells)


def elaborate(tmp_path):
    yosys = shutil.which("yosys")
    if yosys is None:
        pytest.fail("yosys not found on PATH")
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    liberty = Path(kit) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    if not liberty.is_file():
        pytest.fail(f"{liberty} not found")
    output = tmp_path / "tally_iso.json"
    script = (f"read_liberty -lib {liberty}; read_slang {RTL} --top tally_iso; "
              f"hierarchy -top tally_iso; opt_clean; write_json {output}")
    subprocess.run([yosys, "-q", "-p", script], check=True, timeout=300)
    return json.loads(output.read_text())


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
def test_views_hold_the_same_cells(tmp_path):
    rtl = rtl_cells(elaborate(tmp_path))
    spice = spice_cells(SPICE.read_text())
    assert len(spice) == 13
    assert rtl == spice


def test_latches_hold_while_iso_is_high():
    cells = spice_cells(SPICE.read_text())
    inverter = [dict(pins) for cell, pins in cells if cell.endswith("inv_1")]
    assert inverter == [{"A": "ISO", "Y": "SLEEP_B"}]
    for cell, pins in cells:
        pins = dict(pins)
        if cell.endswith("inputisolatch_1"):
            assert pins["SLEEP_B"] == "SLEEP_B"
            assert pins["Q"] == pins["D"][:-1] + "_HELD" + pins["D"][-1]
        if cell.endswith("inputiso1p_1"):
            assert pins == {"A": "RST_N", "SLEEP": "ISO", "X": "RST_N_HELD"}


def test_reader_finds_a_swapped_latch():
    text = SPICE.read_text().replace("XLTRIM1  TRIM1  SLEEP_B", "XLTRIM1  TRIM1  ISO    ")
    cells = spice_cells(text)
    latches = [dict(pins) for cell, pins in cells if cell.endswith("inputisolatch_1")]
    assert {"D": "TRIM1", "SLEEP_B": "ISO", "Q": "TRIM_HELD1"} in latches


def test_reader_fails_without_the_subcircuit():
    with pytest.raises(ValueError):
        spice_cells("* nothing here\n")


def test_reader_fails_on_a_short_instance():
    text = SPICE.read_text().replace("XINV     ISO    VSS VSS VDD VDD SLEEP_B",
                                     "XINV     ISO    VSS VSS VDD SLEEP_B")
    with pytest.raises(ValueError):
        spice_cells(text)
