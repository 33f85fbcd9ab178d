# ============================================================================
# test_demo.py  text of the demo's block runs, fit and history
# ============================================================================
import pytest

from measure import demo, model_blocks


@pytest.mark.parametrize("amperes, text", [
    (99.72e-12, "99.72 pA"),
    (7.599e-9, "7.599 nA"),
    (61.34e-9, "61.34 nA"),
    (1.2e-6, "1.2 uA"),
    (580.4e-15, "580.4 fA"),
])
def test_currents_carry_their_prefix(amperes, text):
    assert demo.current_text(amperes) == text


def test_block_table_holds_every_setting_and_the_floor():
    values = {f"iout_s{setting}_t{celsius}": 1e-10 * (setting + 1) * (celsius + 1)
              for setting in range(4) for celsius in model_blocks.BLOCK_TEMPERATURES_C}
    values.update({"floor_t50": 0.58e-12, "floor_t70": 4.4e-12})
    lines = demo.block_text(values).splitlines()
    assert lines[0].split() == ["Setting", "0", "C", "25", "C", "50", "C", "70", "C"]
    assert lines[4].split() == ["200", "meV", "400", "pA", "10.4", "nA", "20.4", "nA",
                                "28.4", "nA"]
    assert "580 fA at 50 C, 4.4 pA at 70 C" in lines[-1]


def test_ring_table_gives_f_over_i():
    # 700 us at 5 nA is 285.7 Hz/nA
    text = demo.ring_text(0, [35e-3, 700e-6, 470e-6])
    assert text.splitlines()[2].split() == ["0", "C", "5", "nA", "700.00", "285.71"]


def test_history_table_keeps_the_sign_of_the_error():
    rows = [{"power": 1, "span": "5 C, 1 day", "acc": 2836340, "ideal": 2.8994e6,
             "error_pct": -2.17},
            {"power": 4, "span": "whole history", "acc": 10, "ideal": 9.0,
             "error_pct": 100 / 9}]
    lines = demo.history_text(rows).splitlines()
    assert lines[0].split() == ["Power", "Plateau", "ACC", "Ideal", "Error", "%"]
    assert lines[1].split() == ["1", "5", "C,", "1", "day", "2836340", "2.8994e+06", "-2.17"]
    assert lines[2].split()[-1] == "+11.11"
    assert lines[1].startswith("  1      5 C")


def test_demo_history_is_short_and_holds_the_trim_plateau():
    assert [celsius for celsius, _ in demo.DEMO.plateaus] == [5, 25, 40]
    assert sum(days for _, days in demo.DEMO.plateaus) <= 3
    assert demo.DEMO.powers == (1, 4)
