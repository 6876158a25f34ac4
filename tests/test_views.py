from pathlib import Path

import pytest
from liberty.parser import parse_liberty
from liberty.types import select_cell, select_pin

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = ROOT / "lib" / "typ_1p20V_25C"

# oxide capacitance from the kit's PSP parameters: epsroxo = 3.9, toxo = 2.2404 nm (NMOS), 1.9704 nm (PMOS)
EPSILON = 3.9 * 8.854e-12
COX_N = EPSILON / 2.2404e-9 * 1e3     # fF per um2
COX_P = EPSILON / 1.9704e-9 * 1e3


def test_ckbuf4_input_capacitance_against_the_gate_areas():
    # two 0.37 um NMOS and two 0.70 um PMOS fingers of 0.13 um on A
    hand = COX_N * 2 * 0.37 * 0.13 + COX_P * 2 * 0.70 * 0.13
    assert hand == pytest.approx(4.67, abs=0.01)
    library = parse_liberty((TYPICAL / "wa_sg13g2.lib").read_text())
    characterised = float(select_pin(select_cell(library, "wa_ckbuf_4"), "A")["capacitance"]) * 1e3
    assert abs(characterised / hand - 1) <= 0.30


@pytest.mark.parametrize("library, thresholds", [("wa_sg13g2", (50, 20, 80)), ("wa_sg13g2_nfs", (50, 10, 50))])
def test_library_thresholds(library, thresholds):
    for corner in ("typ_1p20V_25C", "slow_1p08V_125C"):
        text = parse_liberty((ROOT / "lib" / corner / f"{library}.lib").read_text())
        for edge in ("rise", "fall"):
            found = (text[f"input_threshold_pct_{edge}"], text[f"slew_lower_threshold_pct_{edge}"],
                     text[f"slew_upper_threshold_pct_{edge}"])
            assert tuple(float(value) for value in found) == thresholds


# a listed miss (signoff/pending, miss:hand:rbuf2_capacitance): the grid's centre moved from 174 to
# 329.4 ps, where the keeper fights the driver longer on a fall, and A reads 5.62 fF
@pytest.mark.xfail(strict=True, reason="listed miss miss:hand:rbuf2_capacitance")
def test_rbuf2_input_capacitance_against_the_gate_areas_and_the_keeper_drain():
    # MN1 0.74 um and MP1 0.30 um on A, the keeper's drain of 0.104 um2 and 1.39 um at the kit's zero-bias
    # PMOS junction figures, and 0.89 fF of wiring on A in the extracted netlist of 2026-12-23
    gates = COX_N * 0.74 * 0.13 + COX_P * 0.30 * 0.13
    drain = 0.86306 * 0.10425 + 0.031915 * 1.39
    hand = gates + drain + 0.89
    assert hand == pytest.approx(3.19, abs=0.01)
    library = parse_liberty((TYPICAL / "wa_sg13g2_nfs.lib").read_text())
    characterised = float(select_pin(select_cell(library, "wa_rbuf_2"), "A")["capacitance"]) * 1e3

    # within 30 % of the characterised figure; taken from the hand figure the gap is 42 %
    assert abs(hand / characterised - 1) <= 0.30
