# ============================================================================
# test_trim.py  one-temperature offset trim
# ============================================================================
import numpy as np
import pytest

from measure import trim
from measure.string_trim import trim_sources
from measure.waveform import MeasureError
from measure_cli import run_measure

T0 = 27.0
VDD = 1.8


# ----------------------------------------------------------------------------
# Subthreshold law and code
# ----------------------------------------------------------------------------
def test_one_temperature_dea_inverts_the_law():
    count = trim.expected_count(T0, 0.2013)
    assert trim.one_temperature_dea(count, T0) == pytest.approx(0.2013, rel=1e-12)


def test_expected_count_has_its_prefactor():
    # At 1/kT = 0 the count is W g0 I_REF / I_WIN
    assert trim.expected_count(T0, 0.0, g0=0.5) == pytest.approx(16 * 4096 * 0.5 * 100)


@pytest.mark.parametrize("offset_mev, code", [(0.0, 16), (1.2, 13), (-2.0, 21), (0.19, 16),
                                              (0.21, 15), (-6.4, 31), (6.4, 0), (-9.0, 31),
                                              (9.0, 0)])
def test_code_moves_against_the_offset(offset_mev, code):
    count = trim.expected_count(T0, (200 + offset_mev) / 1000)
    found, offset = trim.trim_code(count, T0, slope_ratio=1.0)
    assert found == code
    assert offset == pytest.approx(offset_mev, abs=1e-9)


def test_slope_ratio_scales_the_estimate():
    count = trim.expected_count(T0, 0.2)
    _, offset = trim.trim_code(count, T0, slope_ratio=1.01)
    assert offset == pytest.approx(2.0, abs=1e-9)


def test_wrong_temperature_moves_the_code():
    count = trim.expected_count(T0, 0.2)
    assert trim.trim_code(count, T0 + 0.5, slope_ratio=1.0)[0] < 16


def test_zero_count_fails():
    with pytest.raises(MeasureError):
        trim.trim_code(0, T0)


# ----------------------------------------------------------------------------
# Slope of the count
# ----------------------------------------------------------------------------
def counts_for(energy_ev, g0=0.93):
    return [trim.expected_count(celsius, energy_ev, g0) for celsius in (0, 70)]


def test_count_slope_is_the_energy():
    assert trim.count_dea_mev(*counts_for(0.1987)) == pytest.approx(198.7, rel=1e-9)


def test_swapped_counts_give_a_negative_slope():
    cold, hot = counts_for(0.2)
    assert trim.count_dea_mev(hot, cold) == pytest.approx(-200, rel=1e-9)


def test_error_is_signed_and_in_percent():
    assert trim.error_pct(201, 200) == pytest.approx(0.5)
    assert trim.error_pct(49, 50) == pytest.approx(-2)


def test_design_constants_come_back():
    cold, hot = counts_for(0.2, g0=0.91)
    middle = trim.expected_count(T0, 0.2, 0.91)
    g0, ratio = trim.design_constants(cold, hot, middle, T0)
    assert g0 == pytest.approx(0.91, rel=1e-9)
    assert ratio == pytest.approx(1.0, rel=1e-9)


def test_design_constants_see_a_bent_line():
    cold, hot = counts_for(0.2)
    # A count 1% high at T0 reads as a lower one-temperature dEa
    middle = 1.01 * trim.expected_count(T0, 0.2, 0.93)
    _, ratio = trim.design_constants(cold, hot, middle, T0)
    assert ratio > 1.001


def test_window_count_is_the_period_ratio():
    assert trim.window_count(4096, 2e-3, 1e-3) == pytest.approx(2048)
    with pytest.raises(MeasureError):
        trim.window_count(4096, 0.0, 1e-3)


# ----------------------------------------------------------------------------
# Ring periods
# ----------------------------------------------------------------------------
def ring_output(period, stop, extra_at=None):
    """OUT falling a third of a period in and rising at 0.8, as from power-up."""
    time = np.linspace(0, stop, 200001)
    phase = np.mod(time / period, 1)
    out = np.where((phase < 1 / 3) | (phase >= 0.8), VDD, 0.0)
    if extra_at is not None:
        out[(time > extra_at) & (time < extra_at + period / 50)] = VDD - out[time > extra_at][0]
    return time, out


def test_period_of_a_clean_ring():
    time, out = ring_output(36.5e-3, 1.95 * 36.5e-3)
    assert trim.settled_period(time, out, VDD / 2, "ring") == pytest.approx(36.5e-3, rel=1e-4)


def test_extra_edge_fails():
    time, out = ring_output(36.5e-3, 1.95 * 36.5e-3, extra_at=0.5 * 36.5e-3)
    with pytest.raises(MeasureError, match="extra or missing edge"):
        trim.settled_period(time, out, VDD / 2, "ring")


def test_short_run_fails():
    time, out = ring_output(36.5e-3, 0.9 * 36.5e-3)
    with pytest.raises(MeasureError, match="whole periods"):
        trim.settled_period(time, out, VDD / 2, "ring")


def test_repeat_check():
    trim.check_repeat({"a": 1.0}, {"a": 1.0 + 1e-8}, "bias")
    with pytest.raises(MeasureError, match="differs between two passes"):
        trim.check_repeat({"a": 1.0}, {"a": 1.001}, "bias")
    with pytest.raises(MeasureError):
        trim.check_repeat({"a": 1.0}, {}, "bias")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def test_trim_sources_set_each_bit():
    text = trim_sources(VDD, 0b10110)
    levels = [line.split()[-1] for line in text.splitlines() if line.startswith("VTRIM")]
    assert levels == ["0", "1.8", "1.8", "0", "1.8"]


@pytest.mark.parametrize("code", [-1, 32, 1.5, True])
def test_trim_code_out_of_range_fails(code):
    with pytest.raises(MeasureError):
        trim_sources(VDD, code)


def test_core_deck_sets_code_and_temperature():
    deck = trim.core_deck("h.spice", "n.spice", VDD, [(200, 0, 18), (50, 70, 3)], "core")
    assert deck.temperatures == (0, 70)
    assert "alterparam trim1 = 1" in deck.text and "alterparam trim4 = 1" in deck.text
    assert "print iout_50_70c_3 >> core.txt" in deck.text
    assert "XSTR   vref sel0 sel1 trim0 trim1 trim2 trim3 trim4 vg1 vg2" in deck.text


def test_ring_deck_needs_a_known_ring():
    with pytest.raises(MeasureError):
        trim.ring_deck("h.spice", "n.spice", VDD, 27, "clock", [(1e-10, 0, 0.1)], "x")


def test_ring_deck_runs_at_each_temperature():
    deck = trim.ring_deck("h.spice", "n.spice", VDD, 27, "signal",
                          [(1e-10, 0, 0.07), (5.6e-10, 70, 0.013)], "sig")
    assert deck.temperatures == (27, 0, 70)
    assert "alterparam ibias = 1e-10" in deck.text


@pytest.mark.parametrize("ring", ["signal", "window"])
def test_ring_bias_comes_from_a_held_initial_point(ring):
    # A free-running ring has no reliable op, so no analysis of the deck is one
    deck = trim.ring_deck("h.spice", "n.spice", VDD, 27, ring, [(1e-10, 0, 0.07)], "sig")
    lines = deck.text.splitlines()
    control = lines[lines.index(".control"):]
    assert "op" not in control
    assert control.index("tran 1e-09 2e-09 0 1e-09") < control.index("print nb > sig_bias.txt")
    assert ".ic v(xdut.n1)=1.8 v(xdut.n2)=0 v(xdut.n3)=0" in lines


def test_bench_without_its_run_folder_fails(tmp_path):
    code, figures = run_measure("measure.trim", tmp_path / "missing")
    assert code != 0 and not figures


# ----------------------------------------------------------------------------
# Mismatch draws of the three decks
# ----------------------------------------------------------------------------
def instances(text):
    """(name, cell, nets) of each subcircuit instance of a deck, in order."""
    found = []
    for line in text.splitlines():
        if line[:1].upper() == "X":
            words = line.split()
            found.append((words[0], words[-1], words[1:-1]))
    return found


def decks():
    signal = trim.ring_deck("h.spice", "n.spice", VDD, 27, "signal", [(1e-10, 0, 0.07)], "sig")
    window = trim.ring_deck("h.spice", "n.spice", VDD, 27, "window", [(None, 0, 0.09)], "win")
    core = trim.core_deck("h.spice", "n.spice", VDD, [(200, 0, 18)], "core")
    return [[cell for _, cell, _ in instances(deck.text)] for deck in (signal, window, core)]


def test_each_deck_first_takes_the_earlier_decks_draws():
    signal, window, core = decks()
    assert signal == ["reference_line", "ring"]
    assert window == signal + ["ring_limit", "ring"]
    assert core == window + ["dea_string", "tl_core", "ring_bias"]


def test_draw_lists_follow_the_ring_decks():
    signal, window, _ = decks()
    assert [cell for _, cell, _ in trim.SIGNAL_DRAWS] == signal
    assert [cell for _, cell, _ in trim.WINDOW_DRAWS] == window[len(signal):]


def test_copies_rest_on_ground_with_the_pins_of_the_live_blocks():
    signal = trim.ring_deck("h.spice", "n.spice", VDD, 27, "signal", [(1e-10, 0, 0.07)], "sig")
    window = trim.ring_deck("h.spice", "n.spice", VDD, 27, "window", [(None, 0, 0.09)], "win")
    core = trim.core_deck("h.spice", "n.spice", VDD, [(200, 0, 18)], "core")
    live = {cell: len(nets) for deck in (signal, window) for _, cell, nets in instances(deck.text)}
    for deck, copies in ((window, 2), (core, 4)):
        found = instances(deck.text)
        for name, cell, nets in found[:copies]:
            assert nets == ["0"] * live[cell], name
        assert all(any(net != "0" for net in nets) for _, _, nets in found[copies:])


def test_rest_copies_take_each_pin_to_ground():
    text = trim.rest_copies((("XA", "ring", 5), ("XB", "ring_limit", 4)))
    assert text.splitlines() == ["XA     0 0 0 0 0 ring", "XB     0 0 0 0 ring_limit"]
    assert "reference_line.sp" in trim.rest_copies(trim.SIGNAL_DRAWS).splitlines()[0]


# ----------------------------------------------------------------------------
# Window reference at the pin
# ----------------------------------------------------------------------------
PERIOD = 36.5e-3


def test_window_deck_sets_its_reference_at_the_pin():
    deck = trim.ring_deck("h.spice", "n.spice", VDD, 27, "window",
                          [(None, 0, 0.09), (None, 70, 0.09)], "win")
    lines = deck.text.splitlines()
    assert "VAMW   ibias  iwin_s 0" in lines
    assert "RIWIN  iwin_s 0      1e+10" in lines
    control = lines[lines.index(".control"):]
    setting = "let iwin_set = 5e-09 - v(ibias)[0] / 1e+10"
    assert control.count(setting) == 2 * trim.PIN_PASSES
    # Each run's reference is set after its temperature and before its run
    first_run = next(i for i, line in enumerate(control) if line.startswith("tran 0.000"))
    assert control.index("option temp = 0") < control.index(setting) < first_run
    assert control.index("alter iwin dc = $&iwin_set") < first_run
    assert "wrdata win_0.txt v(out) i(vamw)" in control
    assert deck.temperatures == (27,) + (0,) * (1 + trim.PIN_PASSES) + (70,) * (1 + trim.PIN_PASSES)


def test_signal_deck_has_no_window_reference():
    deck = trim.ring_deck("h.spice", "n.spice", VDD, 27, "signal", [(1e-10, 0, 0.07)], "sig")
    assert "iwin" not in deck.text and "vamw" not in deck.text
    assert deck.temperatures == (27, 0)


def pin_run(current_of_time, periods=2.5):
    time, out = ring_output(PERIOD, periods * PERIOD)
    return time, out, current_of_time(time)


def test_pin_current_is_the_mean_over_whole_periods():
    # 5 nA with a ripple of whole periods, and 10 nA before the first fall,
    # which lies outside the whole periods
    def current(time):
        phase = np.mod(time / PERIOD, 1)
        level = 5e-9 + 1e-10 * np.where(phase < 0.5, 1.0, -1.0)
        return np.where(time < PERIOD / 3, 10e-9, level)
    time, out, pin = pin_run(current)
    assert trim.pin_current(time, out, pin, VDD / 2, "w") == pytest.approx(5e-9, rel=2e-4)
    assert trim.pin_current(time, out, 2 * pin, VDD / 2, "w") == pytest.approx(10e-9, rel=2e-4)


def test_pin_current_spans_falling_edges():
    # A ramp's mean is its value half way between the first and last falls
    # (4/3 of a period); between rises it would be 1.3 periods
    time, out, pin = pin_run(lambda time: 1e-9 * time / PERIOD)
    assert trim.pin_current(time, out, pin, VDD / 2, "w") == pytest.approx(4e-9 / 3, rel=1e-3)


def test_pin_current_needs_a_whole_period():
    time, out, pin = pin_run(lambda time: 5e-9 + 0 * time, periods=1.2)
    with pytest.raises(MeasureError, match="whole periods"):
        trim.pin_current(time, out, pin, VDD / 2, "w")


@pytest.mark.parametrize("current", [5e-9, 5e-9 * (1 + 0.5 * trim.PIN_TOLERANCE),
                                     5e-9 * (1 - 0.5 * trim.PIN_TOLERANCE)])
def test_pin_current_of_i_win_passes(current):
    assert trim.check_pin_current(current, "w") == current


@pytest.mark.parametrize("current", [5.09e-9, 4.91e-9, 2.5e-9, 10e-9, -5e-9, float("nan")])
def test_pin_current_off_i_win_fails(current):
    with pytest.raises(MeasureError, match="at the pin"):
        trim.check_pin_current(current, "w")


def write_run(path, columns, rows):
    path.write_text(" ".join(columns) + "\n"
                    + "".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in rows))


def test_window_run_gives_period_and_pin_current(tmp_path):
    time, out, pin = pin_run(lambda time: 5e-9 + 0 * time)
    path = tmp_path / "win_0.txt"
    write_run(path, ["time", "v(out)", "i(vamw)"], zip(time[::10], out[::10], pin[::10]))
    period, current = trim.read_run(str(path), "window", VDD, "w")
    assert period == pytest.approx(PERIOD, rel=1e-3)
    assert current == pytest.approx(5e-9, rel=1e-6)
    assert trim.read_run(str(path), "signal", VDD, "s") == (pytest.approx(period), None)


def test_window_run_without_its_pin_current_fails(tmp_path):
    time, out, _ = pin_run(lambda time: 0 * time)
    path = tmp_path / "win_0.txt"
    write_run(path, ["time", "v(out)"], zip(time[::10], out[::10]))
    with pytest.raises(MeasureError):
        trim.read_run(str(path), "window", VDD, "w")


def test_garbled_window_run_fails(tmp_path):
    path = tmp_path / "win_0.txt"
    path.write_text("time v(out) i(vamw)\n0 1.8 5e-9\n1e-3 1.8 five\n")
    with pytest.raises(MeasureError):
        trim.read_run(str(path), "window", VDD, "w")
